* ----------------------------------------------------------------------
* slice.spice  one trimmed comparator with its input network
* ----------------------------------------------------------------------
* q = 1 when vin is above tap (operation) or the offset favours inp (cal).
* tx/ty bits: 1 loads node x/y with that group's MOSCaps.
.subckt slice vin tap clk cal caln vbias tx0 tx1 tx2 tx3 tx4 ty0 ty1 ty2 ty3 ty4
+ q qb vdd vss

* input switches
* inp takes vin in operation and the tap during calibration; inn always
* takes the tap through an identical, always-on switch
Xswv   vin   inps  caln cal  vdd vss input_switch
Xswt   tap   inps  cal  caln vdd vss input_switch
Xswr   tap   inns  vdd  vss  vdd vss input_switch

* input filters
Xfp    inps  inp   vss input_filter
Xfn    inns  inn   vss input_filter

* comparator
Xsa    inp   inn   clk  tail x y vdd vss strongarm

* trim banks and bit drivers
* Kit inverters on vdd itself, so no trim rail has to settle after
* power-up. X couples into each bit line through its units while it
* falls, so the driver grows with its group. With inv_1 on every group,
* the 16-unit line bounced and the step at the code 15 to 16 carry fell
* to 0.64 mV.
Xbx    x   bx0 bx1 bx2 bx3 bx4 vss trim_bank
Xby    y   by0 by1 by2 by3 by4 vss trim_bank
Xdx0   tx0 vss vss vdd vdd bx0 sky130_fd_sc_hd__inv_1
Xdx1   tx1 vss vss vdd vdd bx1 sky130_fd_sc_hd__inv_1
Xdx2   tx2 vss vss vdd vdd bx2 sky130_fd_sc_hd__inv_2
Xdx3   tx3 vss vss vdd vdd bx3 sky130_fd_sc_hd__inv_4
Xdx4   tx4 vss vss vdd vdd bx4 sky130_fd_sc_hd__inv_8
Xdy0   ty0 vss vss vdd vdd by0 sky130_fd_sc_hd__inv_1
Xdy1   ty1 vss vss vdd vdd by1 sky130_fd_sc_hd__inv_1
Xdy2   ty2 vss vss vdd vdd by2 sky130_fd_sc_hd__inv_2
Xdy3   ty3 vss vss vdd vdd by3 sky130_fd_sc_hd__inv_4
Xdy4   ty4 vss vss vdd vdd by4 sky130_fd_sc_hd__inv_8

* output latch
Xsr    x   y   q   qb vdd vss sr_latch

* tail clock driver
* The tail gate swings between vss and vbias. The nmos half of the gate
* passes vbias with full drive; the pull-down is off while clk is high.
Xck    clk   vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
XMtn   tail  clk  vbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp   tail  clkb vbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtd   tail  clkb vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads
Cwtail tail  vss 2f
Cwinp  inps  vss 3f
Cwinn  inns  vss 3f
.ends slice
