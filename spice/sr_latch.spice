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

* q = NAND(x, qb)
xpxq  q   x  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.244 as=0.365 pd=1.16 ps=2.58   ; q rises within 0.2 ns at ss into flop D and 10 fF
xpqbq q   qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42         ; holds only, kept small to unload q and qb
xnqbq q   qb nq  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15      ad=0.365 as=0.365 pd=3.1  ps=3.1          ; stack pulls q low within 0.2 ns at ss
xnxq  nq  x  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15      ad=0.365 as=0.365 pd=3.1  ps=3.1          ; lower device on X

* qb = NAND(y, q)
xpyqb qb  y  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.244 as=0.365 pd=1.16 ps=2.58   ; copy of xpxq, equal load on Y
xpqqb qb  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xnqqb qb  q  nqb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15      ad=0.365 as=0.365 pd=3.1  ps=3.1
xnyqb nqb y  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15      ad=0.365 as=0.365 pd=3.1  ps=3.1          ; lower device on Y

.ends sr_latch
