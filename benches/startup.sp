* ravtrimflash tail bias start-up bench
* ----------------------------------------------------------------------
*  startup.sp  tail bias from a dead supply
* ----------------------------------------------------------------------

* supply ramp, as in the macro bench
Vdd vdd 0 pwl(0 0 20n {vdd})
Xbias vbias vdd 0 tail_bias

* seven tail drivers load vbias: a 3/0.15 tail gate each and its wiring
Cload vbias 0 60f

.control
set num_threads=1
save v(vbias)
tran 0.1n 500n
meas tran vbias_final find v(vbias) at=500n
let band = 0.99 * vbias_final
meas tran settle when v(vbias)=$&band rise=1
let settle_ns = (settle - 20n) * 1e9
print settle_ns
.endc
.end
