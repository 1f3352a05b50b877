# ravtrimflash

ravtrimflash is a 3-bit flash droop detector for a processor's core supply
in SKY130 (sky130A). Seven StrongARM comparators compare the sensed core
voltage VIN with the inner taps of a 20 mV res_high_po ladder between VREFL
(0.72 V) and VREFH (0.88 V). At power-up each comparator cancels its own
offset. Its inputs are tied to its tap, and the calibration logic trims a
binary-weighted MOSCap bank on one of its regeneration nodes by a majority
of seven decisions for the sign and for each of five SAR bits. The words
then freeze, and the macro converts on every cycle of its 200 MHz clock
into a registered seven-bit thermometer code.

## 1 Block diagram

```
              VREFH                                            VDD
                |                                               |
             ladder ----- tap k ------------------+         tail_bias
   (8 x res_high_po,                              |             | vbias
    MIM on each tap)                              |             |
                |                 +---------------|-------------|----------+
              VREFL               |  slice k (one of seven)     |          |
                                  |                             v          |
  VIN --1k-- vin node --+-------> | input_switch -- input_filter -- INP    |
  (shared by 7 slices)  |         |  (VIN in operation, tap in CAL)        |
                        |         | tap --- input_switch -- input_filter -- INN
                        |         |                                        |
                        |         |   strongarm --- x, y --- sr_latch -- q |
                        |         |   trim_bank on x, trim_bank on y       |
                        |         |   (5 bits, driven by kit inverters)    |
                        |         +--------------------|-------------------+
                        |                              | q(k)
                        |             decision register (dfrtp) --> logic
                        |             CODE register (dfrtp)     --> CODE[k]
                        |
  CLK -- clkbuf_8 --> slices and registers          rtl/calibration.sv
  RESETN ------------------------------------------> CAL, trim words, CAL_DONE
```

The analog blocks are hand-written SPICE subcircuits in `spice/`, one block
a file, with the reason for each size beside the device. The calibration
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

RESULTS_TABLE

## 4 Use

Two commands do all the set-up on a fresh machine of the project's kind
(ngspice 45 with its Icarus bridge, Icarus Verilog, tclsh with tcllib,
the SKY130 kit under `PDK_ROOT` and `signoff`):

```
make main    # the whole macro at typical: trim words, CAL_DONE's cycle and the codes
make test    # tcltest tests of the measurement procedures and the co-simulated logic
```

`make sim BENCH=step CORNER=ss_cold` runs one bench at one corner while
designing, and `make signoff` runs the whole sign-off.

## 5 Sign-off

The project needs `signoff`, the sign-off command of this workplace, which
is installed on the machine and is not part of the repository. `signoff run
signoff/ravtrimflash.toml` runs every bench at the typical, slow-cold and
fast-hot corners, with fixed-seed mismatch where a row asks for it, and holds
each figure to the specification's limits, which are copied unchanged into
`signoff/ravtrimflash.limits.toml`. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items in `signoff/pending`, which CI prints.

## 6 Repository

| Folder | Contents |
|---|---|
| spice/ | analog blocks, one subcircuit a file |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | Tcl benches driving ngspice, and plain decks |
| scripts/ | build, run and table scripts, and the measurement library in scripts/lib |
| tests/ | tcltest files, and their inputs in tests/cases |
| signoff/ | configuration, locked limits and open items |
| doc/ | design notes and design review |
