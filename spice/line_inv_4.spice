* ----------------------------------------------------------------------
* line_inv_4.spice  trim line driver, kit inv_4 with merged fingers
* ----------------------------------------------------------------------
* Written by scripts/gen/line_driver.tcl from the kit's sky130_fd_sc_hd
* netlist. The layout places the kit cell itself, and LVS merges its
* parallel fingers into these instances. Ports are in the kit cell's order.
.subckt line_inv_4 A VGND VNB VPB VPWR Y
X0  VGND     A        Y        VNB  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 m=4 mult=4
X1  VPWR     A        Y        VPB  sky130_fd_pr__pfet_01v8_hvt  w=1 l=0.15 m=4 mult=4
.ends line_inv_4
