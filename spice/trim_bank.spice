* ----------------------------------------------------------------------
* trim_bank.spice  constant-sum MOSCap bank on one regeneration node
* ----------------------------------------------------------------------
* Written by scripts/gen/trim_bank.tcl from scripts/gen/sizes.tcl.
* A line at vss turns its units on while the node is high; at vdd they add
* only their off-state overlap. b lines carry this node's own word, c lines
* the other node's word in the opposite sense, so the on-units of x and y
* always add up to 62 and the step does not fall with the code.
.subckt trim_bank node b0 b1 b2 b3 b4 c0 c1 c2 c3 c4 cc vss

* own word
* 0.42/0.42 units: one code moves two units of imbalance, about 1.6 mV
XMb0   b0  node b0  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1   b1  node b1  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2   b2  node b2  vss sky130_fd_pr__nfet_01v8 w=1.68  l=0.42 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb3   b3  node b3  vss sky130_fd_pr__nfet_01v8 w=3.36  l=0.42 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMb4   b4  node b4  vss sky130_fd_pr__nfet_01v8 w=6.72  l=0.42 ad=1.949 as=1.949 pd=14.02 ps=14.02

* other node's word, opposite sense
XMc0   c0  node c0  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1   c1  node c1  vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.42 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc2   c2  node c2  vss sky130_fd_pr__nfet_01v8 w=1.68  l=0.42 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMc3   c3  node c3  vss sky130_fd_pr__nfet_01v8 w=3.36  l=0.42 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMc4   c4  node c4  vss sky130_fd_pr__nfet_01v8 w=6.72  l=0.42 ad=1.949 as=1.949 pd=14.02 ps=14.02

* centring unit
* one unit, half a code, on only during the SAR search
XMcc   cc  node cc  vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_bank
