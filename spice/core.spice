* ----------------------------------------------------------------------
* core.spice  ladder, seven slices, bias and calibration select
* ----------------------------------------------------------------------
* Channel k (0-6) compares vin with tap k+1; its trim bits are
* tx[5k+4:5k] and ty[5k+4:5k], its centring bits cx(k) and cy(k), its
* latch output q(k).
.subckt core vin vrefh vrefl clkc cal
+ tx0  tx1  tx2  tx3  tx4  tx5  tx6  tx7  tx8  tx9  tx10 tx11 tx12 tx13 tx14 tx15 tx16 tx17
+ tx18 tx19 tx20 tx21 tx22 tx23 tx24 tx25 tx26 tx27 tx28 tx29 tx30 tx31 tx32 tx33 tx34
+ ty0  ty1  ty2  ty3  ty4  ty5  ty6  ty7  ty8  ty9  ty10 ty11 ty12 ty13 ty14 ty15 ty16 ty17
+ ty18 ty19 ty20 ty21 ty22 ty23 ty24 ty25 ty26 ty27 ty28 ty29 ty30 ty31 ty32 ty33 ty34
+ cx0 cx1 cx2 cx3 cx4 cx5 cx6 cy0 cy1 cy2 cy3 cy4 cy5 cy6
+ q0 q1 q2 q3 q4 q5 q6 vdd vss

* reference ladder and bias
Xlad   vrefh vrefl tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ladder
Xbias  pbias vdd vss tail_bias

* tap resistors
* In operation inp sees the shared vin node, on which the seven slices'
* kicks meet the 1 kOhm source, so each slice's kick decays there as if
* through about 7 kOhm. inn sees its tap through the same resistance, so
* both gates hold the same kick residue at the next evaluation. Without
* them the operating threshold sat 0.7 to 2.4 mV below the calibrated one.
Xrt1   tap1 tapr1 vss sky130_fd_pr__res_high_po w=0.35 l=7.8   ; about 7 kOhm
Xrt2   tap2 tapr2 vss sky130_fd_pr__res_high_po w=0.35 l=7.8
Xrt3   tap3 tapr3 vss sky130_fd_pr__res_high_po w=0.35 l=7.8
Xrt4   tap4 tapr4 vss sky130_fd_pr__res_high_po w=0.35 l=7.8
Xrt5   tap5 tapr5 vss sky130_fd_pr__res_high_po w=0.35 l=7.8
Xrt6   tap6 tapr6 vss sky130_fd_pr__res_high_po w=0.35 l=7.8
Xrt7   tap7 tapr7 vss sky130_fd_pr__res_high_po w=0.35 l=7.8

* calibration select
Xcal1  cal  vss vss vdd vdd caln sky130_fd_sc_hd__inv_2
Xcal2  caln vss vss vdd vdd calb sky130_fd_sc_hd__inv_2

* comparators
Xs0 vin tapr1 clkc calb caln pbias tx0  tx1  tx2  tx3  tx4  ty0  ty1  ty2  ty3  ty4  cx0 cy0 q0 qb0 vdd vss slice
Xs1 vin tapr2 clkc calb caln pbias tx5  tx6  tx7  tx8  tx9  ty5  ty6  ty7  ty8  ty9  cx1 cy1 q1 qb1 vdd vss slice
Xs2 vin tapr3 clkc calb caln pbias tx10 tx11 tx12 tx13 tx14 ty10 ty11 ty12 ty13 ty14 cx2 cy2 q2 qb2 vdd vss slice
Xs3 vin tapr4 clkc calb caln pbias tx15 tx16 tx17 tx18 tx19 ty15 ty16 ty17 ty18 ty19 cx3 cy3 q3 qb3 vdd vss slice
Xs4 vin tapr5 clkc calb caln pbias tx20 tx21 tx22 tx23 tx24 ty20 ty21 ty22 ty23 ty24 cx4 cy4 q4 qb4 vdd vss slice
Xs5 vin tapr6 clkc calb caln pbias tx25 tx26 tx27 tx28 tx29 ty25 ty26 ty27 ty28 ty29 cx5 cy5 q5 qb5 vdd vss slice
Xs6 vin tapr7 clkc calb caln pbias tx30 tx31 tx32 tx33 tx34 ty30 ty31 ty32 ty33 ty34 cx6 cy6 q6 qb6 vdd vss slice

* supply decoupling
* about 14 pF holds the rail against the seven comparators' evaluation charge
Xdc0   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc1   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc2   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc3   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc4   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc5   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc6   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xdc7   vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
* vin runs past all seven slices
Cwvin  vin  vss 20f
Cwclk  clkc vss 30f
Cwcal  calb vss 15f
Cwcaln caln vss 15f
.ends core
