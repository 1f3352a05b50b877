* ----------------------------------------------------------------------
* slice.spice  one trimmed comparator with its input network
* ----------------------------------------------------------------------
* q = 1 when vin is above tap (operation) or the offset favours inp (cal).
* tx/ty bits: 1 adds that group's imbalance towards node x/y.
* cx/cy: 1 turns on the centring unit on node x/y.
.subckt slice vin tap clk cal caln pbias tx0 tx1 tx2 tx3 tx4 ty0 ty1 ty2 ty3 ty4
+ cx cy q qb vdd vss

* input switches
* inp takes vin in operation and the tap during calibration; inn always
* takes the tap through an identical, always-on switch
Xswv   vin   inps  caln cal  vdd vss input_switch
Xswt   tap   inps  cal  caln vdd vss input_switch
Xswr   tap   inns  vdd  vss  vdd vss input_switch

* input filters
Xfp    inps  inp   vss input_filter
Xfn    inns  inn   vss input_filter

* comparator and its tail level
Xsa    inp   inn   clk  level x y vdd vss strongarm
Xrep   tap   pbias level vdd vss tail_replica

* trim banks
Xbx    x  bx0 bx1 bx2 bx3 bx4  kx0 kx1 kx2 kx3 kx4  ux vss trim_bank
Xby    y  by0 by1 by2 by3 by4  ky0 ky1 ky2 ky3 ky4  uy vss trim_bank

* own-word drivers
* Kit cells on vdd itself, so no trim rail has to settle after power-up.
* They are simulated from line_driver, with their fingers merged.
* X couples into each line through its units while it falls, so the
* driver grows with its group. With inv_1 on every group the 16-unit line
* bounced and the step at the code 15 to 16 carry fell to 0.64 mV.
Xdbx0  tx0 vss vss vdd vdd bx0 line_inv_1
Xdbx1  tx1 vss vss vdd vdd bx1 line_inv_1
Xdbx2  tx2 vss vss vdd vdd bx2 line_inv_2
Xdbx3  tx3 vss vss vdd vdd bx3 line_inv_4
Xdbx4  tx4 vss vss vdd vdd bx4 line_inv_8
Xdby0  ty0 vss vss vdd vdd by0 line_inv_1
Xdby1  ty1 vss vss vdd vdd by1 line_inv_1
Xdby2  ty2 vss vss vdd vdd by2 line_inv_2
Xdby3  ty3 vss vss vdd vdd by3 line_inv_4
Xdby4  ty4 vss vss vdd vdd by4 line_inv_8

* other-word drivers
* Non-inverting, so a set bit of x's word turns the matching group on y off
Xdky0  tx0 vss vss vdd vdd ky0 line_buf_1
Xdky1  tx1 vss vss vdd vdd ky1 line_buf_1
Xdky2  tx2 vss vss vdd vdd ky2 line_buf_2
Xdky3  tx3 vss vss vdd vdd ky3 line_buf_4
Xdky4  tx4 vss vss vdd vdd ky4 line_buf_8
Xdkx0  ty0 vss vss vdd vdd kx0 line_buf_1
Xdkx1  ty1 vss vss vdd vdd kx1 line_buf_1
Xdkx2  ty2 vss vss vdd vdd kx2 line_buf_2
Xdkx3  ty3 vss vss vdd vdd kx3 line_buf_4
Xdkx4  ty4 vss vss vdd vdd kx4 line_buf_8

* centring drivers
Xdux   cx  vss vss vdd vdd ux  line_inv_1
Xduy   cy  vss vss vdd vdd uy  line_inv_1

* output latch
Xsr    x   y   q   qb vdd vss sr_latch
.ends slice
