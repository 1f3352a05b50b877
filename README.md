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
                        |           decision register (dfrtp) --> logic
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
| RESETN | in | active low, calibration starts when it rises |
| CODE[6:0] | out | registered thermometer code, CODE[k-1] = 1 when VIN is above tap k, 0 until CAL_DONE |
| CAL_DONE | out | high from the first CODE word of the operating configuration |
| VDD, VSS | supply | 1.62 V to 1.98 V |

## 3 Results

All figures below come from the schematic (hand-written SPICE with
estimated wire loads, kit devices, logic co-simulated where a row needs
it). None comes from a layout or from the model, which do not exist yet.
They were made by one whole `signoff run signoff/ravtrimflash.toml` on
2026-12-25, the command that CI runs, and each bench's own log lies in
`build/signoff/ravtrimflash/spec/BENCH/CORNER/command.log`. "none" means
that the run gave no value, because at ss_cold the comparators do not
regenerate (design notes, section 4.10).

The results against the specification's rows are listed in the
following table.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical (wrong codes) | 0 | 0 | | | met |
| function_corners (wrong codes) | 0 | 0 | 15 | 0 | open |
| cal_done_cycles | at most 64 | 61 | 61 | 61 | met |
| threshold_error (mV, 3 samples) | at most 3 | 2.30 | none | 2.48 | open |
| forced_offset (mV) | at most 3 | 2.08 | none | 1.73 | open |
| clock_to_output (ns, schematic) | at most 2.3 | 2.34 | none | 2.07 | open |
| ripple_shift (mV, four phases) | at most 3 | 0.73 | none | 1.05 | open |
| power (mW) | at most 1.2 | 0.555 | | | met |
| trim_step_min (mV) | at least 1.17 | 0.84 | none | 1.12 | open |
| trim_step_max (mV) | at most 2.0 | 1.94 | none | 2.22 | open |
| trim_range (mV) | at least 36 | 38.2 | none | 46.2 | open |
| trim_monotonic (errors) | 0 | 0 | none | 0 | open |
| raw_offset_sigma (mV, 30 samples) | at most 6 | 3.87 | | | met |
| input_noise (mV rms, estimate from .noise, stretch) | at most 0.8 | 0.29 | 0.12 | 0.37 | met |
| bias_startup (ns, own row) | at most 100 | 41.7 | 55.3 | 35.5 | met |
| latch_memory (mV, own row) | at most 1 | 0.34 | none | 0.03 | open |
| model_agreement, logic_bench, logic_reset, flow rows | | | | | not built |

The trim step at the three corners, from the same run, is given in the
following table. The smallest step lies at the ends of the range, where
the on-bank loads the node most, and the largest at codes -1 to +1.

| Corner | Smallest step (mV) | Largest step (mV) | Range, smaller sign (mV) |
|---|---|---|---|
| tt | 0.84 | 1.94 | 38.2 |
| ss_cold | none | none | none |
| ff_hot | 1.12 | 2.22 | 46.2 |

Every open row, and every part not built yet, is listed with its reason
in `signoff/pending`.

### 3.1 CPU time

The CPU time of each bench in the same run is given in the following
table, against the budget of the plan (under 180 core-minutes in all, no
run over 10 minutes). Each Tcl bench prints the CPU seconds of itself and
of its ngspice processes. The start-up bench is a plain deck and prints
none. signoff ran eight benches side by side on eight cores, which made
each run slower than alone (the threshold bench took 9.2 minutes alone
at tt and 12 to 14 minutes here).

| Bench | Runs | Largest run (min) | Total (min) | Runs without a figure |
|---|---|---|---|---|
| delay | 3 | 1.1 | 2.1 | 1 |
| forced | 3 | 2.6 | 5.2 | 1 |
| macro | 3 | 12.2 | 34.5 | 0 |
| noise | 3 | 0.1 | 0.3 | 0 |
| offset | 30 | 0.5 | 12.2 | 0 |
| power | 1 | 5.6 | 5.6 | 0 |
| ripple | 12 | 1.1 | 8.6 | 4 |
| startup | 3 | 0.0 | 0.0 | 3 |
| step | 3 | 11.5 | 22.2 | 1 |
| threshold | 9 | 14.0 | 75.4 | 3 |
| all | | | 166.0 | |

The total is within 180 core-minutes, but the macro, step and threshold
benches exceed 10 minutes a run, which is listed. The run took 39 minutes
of wall time. Four ss_cold ripple runs hung in a timestep crawl and were
stopped by hand after about 24 minutes, and the ripple bench's time-out
now stops such a run after 9. The table is printed by `tclsh
scripts/cpu_table.tcl`.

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
analog) holds the drawn comparator slice to DRC, LVS and extraction, its
trim step and range on the extracted netlist at three corners, and a
planted layout fault. `signoff/ravtrimflash.toml` runs every bench of the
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
