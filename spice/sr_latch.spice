* -----------------------------------------------------------------------------
* sr_latch.spice
* Cross-coupled NAND latch after the StrongARM
* -----------------------------------------------------------------------------

.subckt sr_latch x y q qb vdd vss

* X and Y drive the lower device of each NMOS stack. Its source is on vss and
* its drain is held low whenever the node is high, so the channel and the gate
* load on X and Y do not depend on the state of the latch. On the upper device
* the channel would exist only for one state and would pull the comparator
* towards its last decision.

* The X and Y pull-ups are split into 0.42 um fingers. A single 1.5 um finger
* at ff and 105 C had a gate capacitance that moved by 0.2 fF (6 %) with its
* drain, that is with the stored state. The narrow fingers move by under 1 %.

* Every device is lvt. A standard pfet has |Vth| near 1.1 V at ss_cold, so
* its pull-up waited until the winning node fell below 0.52 V.

* q = NAND(x, qb)
xpxq1 q   x  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; four fingers pull q up within 0.2 ns at ss
xpxq2 q   x  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpxq3 q   x  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpxq4 q   x  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpqbq q   qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; holds only, kept small to unload q and qb
xnqbq q   qb nq  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; stack pulls q low within 0.2 ns at ss
xnxq  nq  x  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; lower device on X

* qb = NAND(y, q)
xpyqb1 qb y  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; copy of xpxq, equal load on Y
xpyqb2 qb y  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpyqb3 qb y  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpyqb4 qb y  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpqqb qb  q  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnqqb qb  q  nqb vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnyqb nqb y  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    ; lower device on Y

.ends sr_latch
