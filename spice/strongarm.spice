* ----------------------------------------------------------------------
* strongarm.spice  StrongARM latch core of one comparator
* ----------------------------------------------------------------------
* inp/inn  comparator inputs       clk  precharge gate, low = reset
* tail     tail gate, high level set by tail_bias through the slice driver
* x/y      regeneration nodes, precharged high; x falls first when inp > inn
.subckt strongarm inp inn clk tail x y vdd vss

* tail
* 3/0.15 mirrors the 0.5/0.15 replica of tail_bias at 6:1, 40 to 65 uA by tap
XMtail s   tail vss vss sky130_fd_pr__nfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair
* lvt for headroom at 0.74 V and 1.62 V; 4 um2 each keeps the pair at 3.9 mV sigma
XM1    p   inp  s   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2    q   inn  s   vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled nmos
* 1 um2 each, referred to the input through the sampling gain, about 1.6 mV
XM3    x   y    p   vss sky130_fd_pr__nfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4    y   x    q   vss sky130_fd_pr__nfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pmos
* long enough to match, short enough to restore x/y within the 2.3 ns budget
XM5    x   y    vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6    y   x    vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* minimum length; 1 um restores all four nodes in under 1 ns of the low phase
XM7    p   clk  vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8    q   clk  vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9    x   clk  vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10   y   clk  vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
* equal on both sides; x and y also run to the banks and the latch
Cwp   p   vss  2f
Cwq   q   vss  2f
Cwx   x   vss  5f
Cwy   y   vss  5f
Cws   s   vss  2f
.ends strongarm
