* ----------------------------------------------------------------------
* tail_replica.spice  tail level of one slice, set on its own tap
* ----------------------------------------------------------------------
* Written by scripts/gen/tail_replica.tcl from scripts/gen/sizes.tcl.
.subckt tail_replica tap pbias level vdd vss

* reference current
* 4 fingers of the pfet unit of tail_bias, whose loop diode has
* 2, so the replica carries 2.0 times the loop current
XMp_0   level pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_1   level pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_2   level pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_3   level pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica stack
* One finger each of the pair, the tail switch and the tail current
* device. The current device's gate takes whatever level carries the
* replica current with the input finger on this tap, so each of the
* slice's 20 tail fingers and each of its 20 pair fingers carries as
* much.
XMin    level tap   sr   vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw    sr    vdd   mr   vss sky130_fd_pr__nfet_01v8      w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMcs    mr    level vss  vss sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* decoupling
* holds the level against the coupling of the tail's drain at each clock edge
Xdec level vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends tail_replica
