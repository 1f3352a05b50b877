* ----------------------------------------------------------------------
* line_buf_4.spice  trim line driver, kit buf_4 with merged fingers
* ----------------------------------------------------------------------
* Written by scripts/gen/line_driver.tcl from the kit's sky130_fd_sc_hd
* netlist. The layout places the kit cell itself, and LVS merges its
* parallel fingers into these instances. Ports are in the kit cell's order.
.subckt line_buf_4 A VGND VNB VPB VPWR X
X0  VGND     a_27_47# X        VNB  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 m=4 mult=4
X1  VPWR     a_27_47# X        VPB  sky130_fd_pr__pfet_01v8_hvt  w=1 l=0.15 m=4 mult=4
X2  VGND     A        a_27_47# VNB  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15
X3  VPWR     A        a_27_47# VPB  sky130_fd_pr__pfet_01v8_hvt  w=1 l=0.15
.ends line_buf_4
