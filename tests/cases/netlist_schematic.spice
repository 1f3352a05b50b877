* strongarm written as the schematic, for bench::input_devices
.subckt strongarm inp inn clk level x y vdd vss
XM1     p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 m=10 mult=10
XM2     q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35 m=10 mult=10
XM3     x    y     p    vss sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.35
XMsw    s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=20 mult=20
.ends strongarm
