* flat extraction with every device apart, as Magic writes it
.subckt slice
X0 p inp s vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35
X1 s inp p vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.35
X2 p inp s vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0.29 ps=2.29 w=2 l=0.35
X3 s inp p vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58
+ w=2 l=0.35
X4 q inn s vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35 M=2
X5 q inn s vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.35
X6 buf_1_3/X x buf_1_3/X vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.42
X7 inp vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
C0 p q 1.11f
C1 buf_1_3/a_27_47# vss 0.97252f **FLOATING
.ends
