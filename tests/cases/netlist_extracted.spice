* flat slice with renumbered devices, as an extraction writes it
.subckt slice vin tap clk cal caln pbias q qb vdd vss
X19 inp vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X25 xsa_s inp xsa_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29
+ w=2 l=0.35
X45 xsa_p INP xsa_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X56 inp inps vss sky130_fd_pr__res_high_po_0p35 l=10
X60 xsa_x inp xsa_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42
X65 xsa_q inn xsa_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends
.subckt strongarm inp inn clk level x y vdd vss
XM1 p inp s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends
