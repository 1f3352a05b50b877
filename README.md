# ravtrimflash

ravtrimflash is a 3-bit flash droop detector for a processor's core supply
in SKY130 (sky130A). Seven StrongARM comparators compare the sensed core
voltage VIN with the inner taps of a 20 mV res_high_po ladder between VREFL
(0.72 V) and VREFH (0.88 V). At power-up each comparator cancels its own
offset. Its inputs are tied to its tap, and the calibration logic sets a
sign and a five-bit word by a majority of seven decisions for the sign and
for each SAR bit. The word moves binary-weighted MOSCap groups from one
regeneration node to the other, so the sum of the two nodes' loads stays
constant and the step does not fall with the code. The words then freeze,
and the macro converts on every cycle of its 200 MHz clock into a
registered seven-bit thermometer code.

## 1 Block diagram

```
              VREFH                                             VDD
                |                                                |
             ladder ---- tap k --- 7 kOhm ---+               tail_bias
   (8 x res_high_po,                         |                   | pbias
    3.6 pF MIM a tap)                        |                   |
                |               +------------|-------------------|--------+
              VREFL             |  slice k (one of seven)        v        |
                                |                          tail_replica   |
  VIN --1k-- vin node --+-----> | input_switch -- input_filter -- INP     |
  (shared by 7 slices)  |       |  (VIN in operation, tap in CAL)         |
                        |       | tap --- input_switch -- input_filter -- INN
                        |       |                                         |
                        |       |   strongarm --- x, y --- sr_latch --- q |
                        |       |   constant-sum trim_bank on x and on y  |
                        |       |   (5 bits and a centring unit, driven   |
                        |       |    by kit inverters and buffers)        |
                        |       +--------------------|--------------------+
                        |                            | q(k)
                        |           decision register (dfrtp, clock gated by CAL) --> logic
                        |           CODE register (dfrtp)     --> CODE[k]
                        |
  CLK -- clkbuf_8 --> slices and registers          rtl/calibration.sv
  RESETN ------------------------------------------> CAL, trim words, CAL_DONE
```

The analog blocks are SPICE subcircuits in `spice/`, one block a file, with
the reason for each size beside the device. The comparator, trim bank,
tail replica and line driver netlists are typed out by the scripts in
`scripts/gen/` from `scripts/gen/sizes.tcl`; the others are hand-written.
The comparator slice is drawn in Magic by `layout/slice.tcl` (`make
layout`), and every bench simulates its extracted netlist. The calibration
logic is `rtl/calibration.sv`, co-simulated in ngspice through d_cosim
(Icarus Verilog). Its OpenROAD flow is not built yet.

## 2 Ports

The macro's ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| VIN | analog in | sensed core voltage, through a 1 kOhm source, 0.70 V to 0.90 V |
| VREFH, VREFL | analog in | ladder ends, 0.88 V and 0.72 V |
| CLK | in | 200 MHz, 50 % duty, comparators evaluate while high |
| RESETN | in | active low, calibration starts when it rises and the trim words are then held until RESETN falls again |
| CODE[6:0] | out | registered thermometer code, CODE[k-1] = 1 when VIN is above tap k, 0 until CAL_DONE |
| CAL_DONE | out | high from the first CODE word of the operating configuration |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## 3 Results

The figures below come from the CI run of 2026-12-26 on commit 882642d:
`.ci/run` on a clean clone with an empty HOME on an 8-core machine, which
runs `signoff run signoff/ravtrimflash_slice.toml` beside `signoff run
signoff/ravtrimflash.toml`. It ended in SIGNOFF OPEN for both
configurations and exit status 0. Each bench's log lies in
`build/signoff/CONFIG/spec/BENCH/CORNER/command.log`. Every bench that
holds a comparator simulates the extracted slice (the project's own
Magic extraction of `layout/slice.tcl`, with merged parallel devices), so
those figures are marked extracted. The ladder, bias, tap resistors,
registers and start-up deck are schematic, because only the slice is
drawn. No figure comes from the model, which is not built yet.

The results against the specification's rows are listed in the
following table.

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| function_typical (wrong codes) | 0 | 0 | | | extracted | met |
| function_corners (wrong codes) | 0 | 0 | 0 | 0 | extracted | met |
| cal_done_cycles | at most 64 | 64 | 64 | 64 | extracted | met |
| threshold_error (mV, 3 samples) | at most 3 | 1.59 | 1.03 | 2.34 | extracted | met |
| forced_offset (mV) | at most 3 | 0.64 | 0.92 | 2.05 | extracted | met |
| clock_to_output (ns) | at most 2.3 | 1.72 | 2.06 | 1.74 | extracted | met |
| ripple_shift (mV, four phases) | at most 3 | 2.18 | 1.57 | 2.98 | extracted | met |
| power (mW) | at most 1.2 | 1.28 | | | extracted | open |
| trim_step_min (mV, tap 1) | at least 1.17 | 0.95 | 0.93 | 0.99 | extracted | open |
| trim_step_max (mV, tap 1) | at most 2.0 | 2.02 | 1.59 | 2.17 | extracted | open |
| trim_range (mV, tap 1) | at least 36 | 38.5 | 32.2 | 41.5 | extracted | open |
| trim_monotonic (errors, tap 1) | 0 | 0 | 0 | 0 | extracted | met |
| raw_offset_sigma (mV, 30 samples) | at most 6 | 2.87 | | | extracted | met |
| input_noise (mV rms, .noise estimate, stretch) | at most 0.8 | 0.22 | 0.17 | 0.26 | schematic | met |
| bias_startup (ns) | at most 60 | 21.0 | 22.2 | 29.7 | schematic | met |
| model_agreement, logic_bench, logic_reset, flow rows | | | | | | not built |

The threshold_error and forced_offset figures hold at the supply and
temperature at which the calibration ran. The trim words are not updated
afterwards, so RESETN must be pulsed again after VDD or the die
temperature has moved.

The project's own rows of the macro configuration are listed in the
following table.

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| latch_memory (mV) | at most 1 | 0.75 | 0.94 | 0.53 | extracted | met |
| function_lower_taps (wrong codes) | 0 | 0 | 0 | 0 | extracted | met |
| cal_done_cycles_restart | at most 64 | 64 | 64 | 64 | extracted | met |
| trim_step_min_tap7 (mV) | at least 1.17 | 1.28 | 1.02 | 1.37 | extracted | open |
| trim_step_max_tap7 (mV) | at most 2.0 | 1.98 | 1.72 | 2.37 | extracted | open |
| trim_range_tap7 (mV) | at least 36 | 47.6 | 40.0 | 51.6 | extracted | met |
| trim_monotonic_tap7 (errors) | 0 | 0 | 0 | 0 | extracted | met |

The slice's configuration adds a fourth corner, ss devices at 1.62 V and
105 C with typical passives (ss_hot), where the regeneration nodes
recharge slowest. Its rows are listed in the following table.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Source | State |
|---|---|---|---|---|---|---|---|
| forced_offset_end_taps (mV, both end taps, both previous decisions) | at most 3 | 2.23 | 1.33 | 2.27 | 2.08 | extracted | met |
| slice trim_step_min (mV, both end taps) | at least 1.17 | 1.2 | 0.925 | 1.3 | 1.35 | extracted | open |
| slice trim_step_max (mV, both end taps) | at most 2.0 | 1.75 | 1.5 | 2.1 | 1.95 | extracted | open |
| slice trim_range (mV, both end taps) | at least 36 | 38.3 | 32.2 | 41.55 | 44.35 | extracted | open |
| slice_decision (wrong decisions) | 0 | 0 | 0 | 0 | 0 | extracted | met |

Further figures of the same run: the operating threshold minus the
calibrated residual is at most 1.06 mV at tt, 0.94 mV at ss_cold and
2.31 mV at ff_hot (threshold bench, against 0.4 mV; listed), and every
gate is within 1 mV of a 100 mV step 41.6 ns (tt), 53.8 ns (ss_cold) and
36.4 ns (ff_hot) after it (macro bench). The drawn slice measures
112.4 x 24.6 um (2760 um2). The core is not drawn; from the slice, the
ladder's and the supply's MIM capacitors and the other blocks it is
estimated at about 0.04 mm2. Every open row, and every part not built
yet, is listed with its reason in `signoff/pending`. The slice's layout
is shown in `doc/slice_layout.png`. The step rows and power are
analysed, with their attempts, in `doc/design_notes.rst`, and the X and
Y precharge, which keeps the reset from favouring the last decision, in
its section 8.32.

### 3.1 CPU time

The CPU time of each bench in the same run is given in the following
table (``tclsh scripts/cpu_table.tcl``). Each Tcl bench prints the CPU
seconds of itself and of its ngspice processes; a run that stopped or a
plain deck prints none and is counted in the last column. signoff ran
the benches side by side on the eight cores, longest first.

| Bench | Runs | Largest run (min) | Total (min) | Runs without a figure |
|---|---|---|---|---|
| delay | 3 | 3.5 | 9.6 | 0 |
| forced | 3 | 1.7 | 5.0 | 0 |
| macro | 3 | 11.3 | 32.2 | 0 |
| macro_low | 3 | 9.1 | 26.9 | 0 |
| noise | 3 | 0.1 | 0.4 | 0 |
| offset | 30 | 0.3 | 7.5 | 0 |
| power | 1 | 4.8 | 4.8 | 0 |
| ripple | 12 | 1.3 | 13.1 | 0 |
| startup | 3 | 0.7 | 2.1 | 0 |
| step | 3 | 3.2 | 8.6 | 0 |
| step_tap7 | 3 | 2.7 | 8.0 | 0 |
| threshold | 9 | 11.5 | 91.8 | 0 |
| all | | | 209.8 | |

The slice's configuration ran the forced_ends bench (4 runs, 22.5
CPU-minutes, at most 6.0 a run), the trim bench (4 runs, 19.4, at most
5.3) and its plain decision deck, which prints no CPU time; its spec
group took 716 s of wall time.

The whole `.ci/run` took 46 minutes of wall time (2778 s). The machine
had at most 7.7 GB of memory in use, sampled every 20 s. The macro
configuration's sign-off took about 46 minutes, of which 37 minutes were
its benches (2197 s) and 9 minutes its planted-fault run (564 s). The
threshold and macro runs took up to 11.5 CPU-minutes, against the budget
of 10 a run, and the whole run exceeds the 30 minutes that CI aims at
(listed). The machine was slower than in the CI run of commit 5f1386e:
the power bench on the circuit of commit 48aaa89, the same as that
run's, took 319 s of CPU beside 321 s on this one, the two run side by
side after this CI run, against 3.0 minutes in that CI run.

## 4 Use

The project needs ngspice 45 with its Icarus bridge, Icarus Verilog,
Magic, tclsh with tcllib, the SKY130 kit under `PDK_ROOT` and `signoff`.
The following commands build, test and run the macro:

```
make layout  # draws the slice in Magic and extracts it (build/layout)
make test    # tcltest tests of the measurement library, the fixtures and the co-simulated logic
make main    # the whole macro at typical: trim words, CAL_DONE's cycle and the codes
```

`make sim BENCH=step CORNER=ss_cold` runs one bench at one corner while
designing, `make signoff` runs the whole sign-off, and `make crossings`
runs the short benches at the corner crossings outside CI.

## 5 Sign-off

The project needs `signoff`, the sign-off command of this workplace, which
is installed on the machine and is not part of the repository. Two
configurations are signed off. `signoff/ravtrimflash_slice.toml` (kind
analog) holds the drawn comparator slice to DRC, LVS and extraction,
its trim step and range and the forced offsets on both end taps on the
extracted netlist at four corners, and a planted layout fault. `signoff/ravtrimflash.toml` runs every bench of the
macro at the typical, slow-cold and fast-hot corners, with fixed-seed
mismatch where a row asks for it, on the extracted slice, and holds each
figure to the specification's limits, which are copied unchanged into
`signoff/ravtrimflash.limits.toml`. The last line of each run is its
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items in `signoff/pending`,
which CI prints.

## 6 Repository

The repository's folders are listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | analog blocks, one subcircuit a file |
| layout/ | Magic scripts that draw and extract the comparator slice |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | Tcl benches driving ngspice, and plain decks |
| scripts/ | build, run and table scripts, netlist generators in scripts/gen, the measurement library in scripts/lib |
| tests/ | tcltest files, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | configurations, locked limits and open items |
| doc/ | design notes, design review, and the layout picture with its script |
