* -----------------------------------------------------------------------------
* input_switch.spice
* Transmission gate for comparator inputs
* -----------------------------------------------------------------------------

.subckt input_switch a b en enb vdd vss

* Both halves lose about 0.3 V of drive to body effect at mid-rail, so the
* widths are set by the on-resistance at ss, 1.62 V and -40 C (about 3 kOhm
* worst near 0.85 V). Wider devices only add junction load on the shared VIN
* node and charge injection, and stop shortening the settling.
xn a en  b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; carries the low end of 0.70-0.90 V
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; min length, twice n width for the high end

.ends input_switch
