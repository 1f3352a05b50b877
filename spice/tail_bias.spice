* ----------------------------------------------------------------------
* tail_bias.spice  threshold-referenced tail bias with start-up
* ----------------------------------------------------------------------
* vbias is the high level of every tail gate: the slices' tail drivers
* switch between vss and vbias, so each tail mirrors the replica below.
.subckt tail_bias vbias vdd vss

* reference loop
* The current is Vgs(Mref)/Rref. It ignores vdd and falls with temperature,
* which holds the pair's Id/gm, and so the trim step, across corners.
XMref   a    g    vss  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfol   pg   a    g    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrref  g    vss  vss  sky130_fd_pr__res_high_po w=0.35 l=120
XMpa    a    pg   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpd    pg   pg   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica
* 0.5/0.15 is one sixth of the 3/0.15 tail at the same length
XMpo1   vbias pg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpo2   vbias pg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpo3   vbias pg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpo4   vbias pg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpo5   vbias pg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpo6   vbias pg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep   vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decoupling
* Kept to 1 pF so vbias settles within the supply ramp and reset. The
* tail gates draw about 50 fC from it each cycle in every mode alike.
Xdec   vbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* start-up
* A weak pull-up wakes the loop from the zero-current state; once Mfol's
* gate node rises, Mstop holds the wake node low.
XMwk    wake vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkick  pg   wake vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMstop  wake a    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
Cwa    a    vss 2f
Cwpg   pg   vss 5f
.ends tail_bias
