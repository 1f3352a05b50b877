* ----------------------------------------------------------------------
* registers.spice  comparator clock buffer, decision and CODE registers
* ----------------------------------------------------------------------
* dec(k) feeds the calibration logic; code(k) is the macro output. The
* core and this block are instanced side by side at the top level: as one
* subcircuit they would have 107 ports, and ngspice silently leaves every
* port of a subcircuit with 100 or more ports unconnected.
.subckt registers clk clkc resetn code_enable cal q0 q1 q2 q3 q4 q5 q6
+ dec0 dec1 dec2 dec3 dec4 dec5 dec6 code0 code1 code2 code3 code4 code5 code6 vdd vss

* clock buffer
* one clkbuf_8 drives the seven slices (about 35 fF each) and the fourteen
* flops below, so the flops share the comparators' clock edge
Xclk clk vss vss vdd vdd clkc sky130_fd_sc_hd__clkbuf_8

* decision register
* Captures each evaluation at the next rising edge, for the logic. Its
* clock is gated with CAL, because after calibration nothing reads it
* until a RESETN pulse raises CAL again; that saves about 30 uW at tt.
Xgate clkc cal vss vss vdd vdd clkd sky130_fd_sc_hd__dlclkp_1
Xd0 clkd q0 resetn vss vss vdd vdd dec0 sky130_fd_sc_hd__dfrtp_1
Xd1 clkd q1 resetn vss vss vdd vdd dec1 sky130_fd_sc_hd__dfrtp_1
Xd2 clkd q2 resetn vss vss vdd vdd dec2 sky130_fd_sc_hd__dfrtp_1
Xd3 clkd q3 resetn vss vss vdd vdd dec3 sky130_fd_sc_hd__dfrtp_1
Xd4 clkd q4 resetn vss vss vdd vdd dec4 sky130_fd_sc_hd__dfrtp_1
Xd5 clkd q5 resetn vss vss vdd vdd dec5 sky130_fd_sc_hd__dfrtp_1
Xd6 clkd q6 resetn vss vss vdd vdd dec6 sky130_fd_sc_hd__dfrtp_1

* CODE register
* held at zero until the logic enables it after calibration
Xc0 clkc q0 code_enable vss vss vdd vdd code0 sky130_fd_sc_hd__dfrtp_1
Xc1 clkc q1 code_enable vss vss vdd vdd code1 sky130_fd_sc_hd__dfrtp_1
Xc2 clkc q2 code_enable vss vss vdd vdd code2 sky130_fd_sc_hd__dfrtp_1
Xc3 clkc q3 code_enable vss vss vdd vdd code3 sky130_fd_sc_hd__dfrtp_1
Xc4 clkc q4 code_enable vss vss vdd vdd code4 sky130_fd_sc_hd__dfrtp_1
Xc5 clkc q5 code_enable vss vss vdd vdd code5 sky130_fd_sc_hd__dfrtp_1
Xc6 clkc q6 code_enable vss vss vdd vdd code6 sky130_fd_sc_hd__dfrtp_1
.ends registers
