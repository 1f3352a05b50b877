* ----------------------------------------------------------------------
* strongarm.spice  StrongARM latch core of one comparator
* ----------------------------------------------------------------------
* Written by scripts/gen/strongarm.tcl from scripts/gen/sizes.tcl.
.subckt strongarm inp inn clk level x y vdd vss

* input pair
* 7 um2 a side, 2.9 mV sigma for the pair. Fingers of 2/0.35 give
* the most current per um at ss_cold on the 0.74 V tap, where the common
* source must stay within about 40 mV of vss
XM1     p    inp   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=10 mult=10
XM2     q    inn   s    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29 m=10 mult=10

* tail switch
* full clock swing on the gate, so the level is never switched
XMsw    s    clk   t    vss sky130_fd_pr__nfet_01v8      w=0.63 l=0.15 ad=0.09135 as=0.09135 pd=0.92 ps=0.92 m=20 mult=20

* tail current device
* Gate held at the level of this slice's tail_replica, which is one finger
* of the pair, the switch and this device. Each pair side carries
* 10 times the replica current whatever headroom the tap leaves.
XMcs    t    level vss  vss sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 m=20 mult=20

* cross-coupled nmos
* lvt, because Vthn plus |Vthp| nearly fills 1.62 V at ss_cold; about 1 um2
* a side, referred to the input through the sampling gain
XM3     x    y     p    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4     y    x     q    vss sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pmos
* lvt for the same reason; they pull the losing node back from vdd, so
* regeneration does not wait for the tail current
XM5     x    y     vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6     y    x     vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
* p and q: lvt, about a fifth of the x and y load
XM7     p    clk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8     q    clk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x and y: standard pfet at 0.15 um. Per um2 of clock gate it conducts
* about three times as much as a 0.35 um lvt device at ss, 1.62 V and
* 105 C, so the node that fell is back within 0.5 mV of the other before
* the next evaluation even at full code
XM9     x    clk   vdd  vdd sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM10    y    clk   vdd  vdd sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends strongarm
