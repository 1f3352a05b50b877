* ----------------------------------------------------------------------
* strongarm.spice  StrongARM latch core of one comparator
* ----------------------------------------------------------------------
* Written by scripts/gen/strongarm.tcl from scripts/gen/sizes.tcl.
.subckt strongarm inp inn clk level x y vdd vss

* input pair
* 7 um2 a side, 2.9 mV sigma for the pair. Fingers of 2/0.35 give
* the most current per um at ss_cold on the 0.74 V tap, where the common
* source must stay within about 40 mV of vss
XM1_0   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_1   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_2   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_3   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_4   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_5   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_6   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_7   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_8   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM1_9   p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_0   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_1   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_2   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_3   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_4   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_5   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_6   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_7   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_8   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
XM2_9   q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29

* tail switch
* full clock swing on the gate, so the level is never switched
XMsw_0  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_1  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_2  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_3  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_4  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_5  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_6  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_7  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_8  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_9  s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_10 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_11 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_12 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_13 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_14 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_15 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_16 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_17 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_18 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XMsw_19 s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* tail current device
* Gate held at the level of this slice's tail_replica, which is one finger
* of the pair, the switch and this device. Each pair side carries
* 10 times the replica current whatever headroom the tap leaves.
XMcs_0  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_1  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_2  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_3  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_4  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_5  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_6  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_7  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_8  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_9  t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_10 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_11 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_12 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_13 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_14 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_15 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_16 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_17 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_18 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMcs_19 t    level vss  vss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* cross-coupled nmos
* lvt, because Vthn plus |Vthp| nearly fills 1.62 V at ss_cold; about 1 um2
* a side, referred to the input through the sampling gain
XM3     x    y     p    vss sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4     y    x     q    vss sky130_fd_pr__nfet_01v8_lvt  w=3    l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pmos
* lvt for the same reason; they pull the losing node back from vdd, so
* regeneration does not wait for the tail current
XM5     x    y     vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6     y    x     vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
* lvt, because a standard pfet has |Vth| near 1.1 V at ss_cold and left the
* last winner 15 mV short of the rail after the 2.5 ns low phase
XM7     p    clk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8     q    clk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9     x    clk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10    y    clk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strongarm
