* -----------------------------------------------------------------------------
* ladder.spice
* Reference ladder, seven taps with decoupling
* -----------------------------------------------------------------------------

.subckt ladder vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss

* =============================================================================
* Resistor string
* =============================================================================

* Units are 5.73 um wide, the widest drawn res_high_po, so the contact heads
* add least to the mismatch. At 25.2 um2 each unit is about 322 Ohm at tt, so
* the string draws 62 uA (70 uA at ff, low resistance and 105 C) from 0.16 V.
xdummy_low  vrefl vrefl vss sky130_fd_pr__res_high_po w=5.73 l=4.4   ; shorted end dummy, so unit 1 has a neighbour like the rest
xunit1      vrefl tap1  vss sky130_fd_pr__res_high_po w=5.73 l=4.4   ; 25.2 um2 for 0.41 % body matching
xunit2      tap1  tap2  vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xunit3      tap2  tap3  vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xunit4      tap3  tap4  vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xunit5      tap4  tap5  vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xunit6      tap5  tap6  vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xunit7      tap6  tap7  vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xunit8      tap7  vrefh vss sky130_fd_pr__res_high_po w=5.73 l=4.4
xdummy_high vrefh vrefh vss sky130_fd_pr__res_high_po w=5.73 l=4.4   ; shorted end dummy, so unit 8 has a neighbour like the rest

* =============================================================================
* Tap decoupling
* =============================================================================

* Each tap carries two MIM units of 30 x 30 um, about 3.6 pF at tt. The
* first circuit carried 43.6 pF a tap; the input filters keep each
* comparator's kick off the tap, so the tap only has to hold the kick that
* passes the filter resistor. The mid tap sees about 640 Ohm, a time
* constant near 2.3 ns.
xcap1_1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_2 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_1 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_1 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_2 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_1 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_2 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_1 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_2 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_1 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_2 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_1 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_2 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ladder
