* ravtrimflash slice decision bench
* ----------------------------------------------------------------------
*  slice_decision.sp  latched decisions at a fixed overdrive
* ----------------------------------------------------------------------

.include $ROOT/spice/tail_bias.spice

* supply, bias and clock
Vdd vdd 0 {vdd}
Xbias pbias vdd 0 tail_bias
Vclk clkin 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Xclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* input 10 mV above the tap, then 10 mV below, each for 30 cycles
Vtap tap 0 0.8
Vin vin 0 pwl(0 0.81 150n 0.81 150.1n 0.79 300n 0.79)

* operation, untrimmed: every trim and centring bit low
Vcal cal 0 0
Vcaln caln 0 {vdd}
Vtx0 tx0 0 0
Vtx1 tx1 0 0
Vtx2 tx2 0 0
Vtx3 tx3 0 0
Vtx4 tx4 0 0
Vty0 ty0 0 0
Vty1 ty1 0 0
Vty2 ty2 0 0
Vty3 ty3 0 0
Vty4 ty4 0 0
Vcx cx 0 0
Vcy cy 0 0

Xdut vin tap clk cal caln pbias tx0 tx1 tx2 tx3 tx4 ty0 ty1 ty2 ty3 ty4 cx cy q qb vdd 0 slice

.control
set num_threads=1
save v(q) v(qb) v(vdd)
tran 25p 300n
meas tran q_high find v(q) at=147.5n
meas tran q_low find v(q) at=297.5n
meas tran supply find v(vdd) at=297.5n
let half = 0.5 * supply
let errors = (q_high lt half) + (q_low gt half)
print errors
.endc
.end
