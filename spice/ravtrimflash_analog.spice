* ----------------------------------------------------------------------
* ravtrimflash_analog.spice  core with decision and CODE registers
* ----------------------------------------------------------------------
* dec(k) feeds the calibration logic; code(k) is the macro output.
.subckt ravtrimflash_analog vin vrefh vrefl clk resetn cal code_enable
+ tx0  tx1  tx2  tx3  tx4  tx5  tx6  tx7  tx8  tx9  tx10 tx11 tx12 tx13 tx14 tx15 tx16 tx17
+ tx18 tx19 tx20 tx21 tx22 tx23 tx24 tx25 tx26 tx27 tx28 tx29 tx30 tx31 tx32 tx33 tx34
+ ty0  ty1  ty2  ty3  ty4  ty5  ty6  ty7  ty8  ty9  ty10 ty11 ty12 ty13 ty14 ty15 ty16 ty17
+ ty18 ty19 ty20 ty21 ty22 ty23 ty24 ty25 ty26 ty27 ty28 ty29 ty30 ty31 ty32 ty33 ty34
+ cx0 cx1 cx2 cx3 cx4 cx5 cx6 cy0 cy1 cy2 cy3 cy4 cy5 cy6
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 code0 code1 code2 code3 code4 code5 code6 vdd vss

Xcore vin vrefh vrefl clk cal clkc
+ tx0  tx1  tx2  tx3  tx4  tx5  tx6  tx7  tx8  tx9  tx10 tx11 tx12 tx13 tx14 tx15 tx16 tx17
+ tx18 tx19 tx20 tx21 tx22 tx23 tx24 tx25 tx26 tx27 tx28 tx29 tx30 tx31 tx32 tx33 tx34
+ ty0  ty1  ty2  ty3  ty4  ty5  ty6  ty7  ty8  ty9  ty10 ty11 ty12 ty13 ty14 ty15 ty16 ty17
+ ty18 ty19 ty20 ty21 ty22 ty23 ty24 ty25 ty26 ty27 ty28 ty29 ty30 ty31 ty32 ty33 ty34
+ cx0 cx1 cx2 cx3 cx4 cx5 cx6 cy0 cy1 cy2 cy3 cy4 cy5 cy6
+ q0 q1 q2 q3 q4 q5 q6 vdd vss core

* decision register
* captures each evaluation at the next rising edge, for the logic
Xd0 clkc q0 resetn vss vss vdd vdd dec0 sky130_fd_sc_hd__dfrtp_1
Xd1 clkc q1 resetn vss vss vdd vdd dec1 sky130_fd_sc_hd__dfrtp_1
Xd2 clkc q2 resetn vss vss vdd vdd dec2 sky130_fd_sc_hd__dfrtp_1
Xd3 clkc q3 resetn vss vss vdd vdd dec3 sky130_fd_sc_hd__dfrtp_1
Xd4 clkc q4 resetn vss vss vdd vdd dec4 sky130_fd_sc_hd__dfrtp_1
Xd5 clkc q5 resetn vss vss vdd vdd dec5 sky130_fd_sc_hd__dfrtp_1
Xd6 clkc q6 resetn vss vss vdd vdd dec6 sky130_fd_sc_hd__dfrtp_1

* CODE register
* held at zero until the logic enables it after calibration
Xc0 clkc q0 code_enable vss vss vdd vdd code0 sky130_fd_sc_hd__dfrtp_1
Xc1 clkc q1 code_enable vss vss vdd vdd code1 sky130_fd_sc_hd__dfrtp_1
Xc2 clkc q2 code_enable vss vss vdd vdd code2 sky130_fd_sc_hd__dfrtp_1
Xc3 clkc q3 code_enable vss vss vdd vdd code3 sky130_fd_sc_hd__dfrtp_1
Xc4 clkc q4 code_enable vss vss vdd vdd code4 sky130_fd_sc_hd__dfrtp_1
Xc5 clkc q5 code_enable vss vss vdd vdd code5 sky130_fd_sc_hd__dfrtp_1
Xc6 clkc q6 code_enable vss vss vdd vdd code6 sky130_fd_sc_hd__dfrtp_1
.ends ravtrimflash_analog
