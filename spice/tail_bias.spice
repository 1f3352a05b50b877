* ----------------------------------------------------------------------
* tail_bias.spice  threshold-referenced reference current with start-up
* ----------------------------------------------------------------------
.subckt tail_bias pbias vdd vss

* reference loop
* The current is Vgs(Mref)/Rref and ignores vdd. Mref runs near its
* zero-temperature point, so the current rises about 1.37 times from
* ss_cold to ff_hot, which the hot comparator needs to regenerate in time.
* pbias is the gate of the pfet mirror in every tail_replica.
XMref   a     g     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
XMfol   pbias a     g    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
Xrref   g     vss   vss      sky130_fd_pr__res_high_po  w=0.35 l=120
XMpa1   a     pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMpa2   a     pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
* loop diode, two fingers of the mirror unit of tail_replica
XMpd1   pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMpd2   pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58

* decoupling
* To vdd, so that the mirror's gate follows supply ripple and every
* replica current stays flat while vdd moves. 7 x 7 um, because a
* 10 x 10 um plate held pbias back for 68 ns at ff, 1.98 V and high
* passives, where the reference current is smallest.
Xdec    pbias vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* start-up
* A weak pull-up wakes the loop from the zero-current state; once Mfol's
* gate node rises, Mstop holds the wake node low.
XMwk    wake  vss   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=8   ad=0.145 as=0.145 pd=1.58 ps=1.58
XMkick  pbias wake  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12  as=0.12  pd=1.42 ps=1.42
XMstop  wake  a     vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* wiring
Cwa     a     vss 2f
Cwpg    pbias vss 5f
.ends tail_bias
