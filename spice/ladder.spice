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

* Each tap carries 24 MIM units of 30 x 30 um (the largest the device
* generator draws), 43.6 pF at tt, so that a 3 fC kick from one comparator
* moves its tap by 0.07 mV (0.08 mV at low capacitance). The mid tap sees
* about 640 Ohm, a time constant near 28 ns.

* tap1
xcap1_01 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_02 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_03 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_04 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_05 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_06 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_07 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_08 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_09 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_10 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_11 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_12 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_13 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_14 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_15 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_16 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_17 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_18 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_19 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_20 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_21 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_22 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_23 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap1_24 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap2
xcap2_01 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_02 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_03 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_04 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_05 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_06 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_07 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_08 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_09 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_10 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_11 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_12 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_13 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_14 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_15 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_16 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_17 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_18 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_19 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_20 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_21 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_22 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_23 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2_24 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap3
xcap3_01 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_02 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_03 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_04 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_05 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_06 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_07 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_08 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_09 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_10 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_11 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_12 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_13 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_14 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_15 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_16 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_17 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_18 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_19 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_20 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_21 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_22 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_23 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3_24 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap4
xcap4_01 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_02 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_03 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_04 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_05 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_06 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_07 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_08 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_09 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_10 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_11 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_12 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_13 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_14 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_15 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_16 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_17 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_18 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_19 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_20 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_21 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_22 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_23 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4_24 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap5
xcap5_01 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_02 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_03 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_04 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_05 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_06 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_07 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_08 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_09 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_10 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_11 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_12 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_13 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_14 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_15 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_16 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_17 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_18 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_19 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_20 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_21 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_22 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_23 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5_24 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap6
xcap6_01 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_02 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_03 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_04 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_05 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_06 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_07 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_08 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_09 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_10 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_11 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_12 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_13 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_14 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_15 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_16 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_17 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_18 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_19 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_20 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_21 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_22 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_23 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6_24 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tap7
xcap7_01 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_02 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_03 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_04 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_05 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_06 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_07 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_08 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_09 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_10 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_11 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_12 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_13 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_14 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_15 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_16 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_17 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_18 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_19 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_20 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_21 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_22 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_23 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7_24 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ladder
