* logic_cosim.sp: calibration logic in d_cosim against offset comparator stand-ins
* -----------------------------------------------------------------------------
* logic_cosim.sp
* d_cosim smoke run of the calibration logic
* -----------------------------------------------------------------------------

* Run from the project root after scripts/build_rtl.tcl. ivlng.so opens the
* vvp named in sim_args relative to the working directory of ngspice.

.param vdd=1.8 period=5n tedge=50p step=1.6m

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

vclk    clk    0 pulse(0 {vdd} 2.5n {tedge} {tedge} {period/2-tedge} {period})
vresetn resetn 0 pwl(0 0 12.3n 0 {12.3n+tedge} {vdd})

* -----------------------------------------------------------------------------
* Comparator models
* -----------------------------------------------------------------------------

* Offset in volts. Each trim unit on X pulls the decision towards 0 by one step.
.subckt offset_comparator tx0 tx1 tx2 tx3 tx4 ty0 ty1 ty2 ty3 ty4 err
+ offset=0
berr err 0 v = {offset} - {step/vdd}*((v(tx0)-v(ty0)) + 2*(v(tx1)-v(ty1))
+ + 4*(v(tx2)-v(ty2)) + 8*(v(tx3)-v(ty3)) + 16*(v(tx4)-v(ty4)))
.ends

xcmp0 tx0_0 tx0_1 tx0_2 tx0_3 tx0_4 ty0_0 ty0_1 ty0_2 ty0_3 ty0_4 err0
+ offset_comparator offset=20.5m
xcmp1 tx1_0 tx1_1 tx1_2 tx1_3 tx1_4 ty1_0 ty1_1 ty1_2 ty1_3 ty1_4 err1
+ offset_comparator offset=-8.3m
xcmp2 tx2_0 tx2_1 tx2_2 tx2_3 tx2_4 ty2_0 ty2_1 ty2_2 ty2_3 ty2_4 err2
+ offset_comparator offset=60m
xcmp3 tx3_0 tx3_1 tx3_2 tx3_3 tx3_4 ty3_0 ty3_1 ty3_2 ty3_3 ty3_4 err3
+ offset_comparator offset=-60m
xcmp4 tx4_0 tx4_1 tx4_2 tx4_3 tx4_4 ty4_0 ty4_1 ty4_2 ty4_3 ty4_4 err4
+ offset_comparator offset=0.8m
xcmp5 tx5_0 tx5_1 tx5_2 tx5_3 tx5_4 ty5_0 ty5_1 ty5_2 ty5_3 ty5_4 err5
+ offset_comparator offset=-3m
xcmp6 tx6_0 tx6_1 tx6_2 tx6_3 tx6_4 ty6_0 ty6_1 ty6_2 ty6_3 ty6_4 err6
+ offset_comparator offset=33m

* -----------------------------------------------------------------------------
* Bridges and decision register
* -----------------------------------------------------------------------------

.model logic_in   adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model sign_in    adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p
.model decision_register d_dff clk_delay=100p reset_delay=100p

abr_in  [clk resetn] [dclk dresetn] logic_in
abr_cmp [err0 err1 err2 err3 err4 err5 err6]
+ [dcmp0 dcmp1 dcmp2 dcmp3 dcmp4 dcmp5 dcmp6] sign_in

areg0 dcmp0 dclk NULL ~dresetn ddec0 NULL decision_register
areg1 dcmp1 dclk NULL ~dresetn ddec1 NULL decision_register
areg2 dcmp2 dclk NULL ~dresetn ddec2 NULL decision_register
areg3 dcmp3 dclk NULL ~dresetn ddec3 NULL decision_register
areg4 dcmp4 dclk NULL ~dresetn ddec4 NULL decision_register
areg5 dcmp5 dclk NULL ~dresetn ddec5 NULL decision_register
areg6 dcmp6 dclk NULL ~dresetn ddec6 NULL decision_register

* -----------------------------------------------------------------------------
* Calibration logic
* -----------------------------------------------------------------------------

* Vector bits are listed most significant first.
.model calibration_logic d_cosim simulation="/usr/local/lib/ngspice/ivlng.so"
+ sim_args=["build/rtl/calibration_cosim.vvp"] delay=100p

adut [ ddec6 ddec5 ddec4 ddec3 ddec2 ddec1 ddec0 dresetn dclk ]
+ [ dty6_4 dty6_3 dty6_2 dty6_1 dty6_0 dty5_4 dty5_3 dty5_2 dty5_1 dty5_0
+ dty4_4 dty4_3 dty4_2 dty4_1 dty4_0 dty3_4 dty3_3 dty3_2 dty3_1 dty3_0
+ dty2_4 dty2_3 dty2_2 dty2_1 dty2_0 dty1_4 dty1_3 dty1_2 dty1_1 dty1_0
+ dty0_4 dty0_3 dty0_2 dty0_1 dty0_0 dtx6_4 dtx6_3 dtx6_2 dtx6_1 dtx6_0
+ dtx5_4 dtx5_3 dtx5_2 dtx5_1 dtx5_0 dtx4_4 dtx4_3 dtx4_2 dtx4_1 dtx4_0
+ dtx3_4 dtx3_3 dtx3_2 dtx3_1 dtx3_0 dtx2_4 dtx2_3 dtx2_2 dtx2_1 dtx2_0
+ dtx1_4 dtx1_3 dtx1_2 dtx1_1 dtx1_0 dtx0_4 dtx0_3 dtx0_2 dtx0_1 dtx0_0
+ dcal_done dcode_enable dcal ] calibration_logic

aout [ dty6_4 dty6_3 dty6_2 dty6_1 dty6_0 dty5_4 dty5_3 dty5_2 dty5_1 dty5_0
+ dty4_4 dty4_3 dty4_2 dty4_1 dty4_0 dty3_4 dty3_3 dty3_2 dty3_1 dty3_0
+ dty2_4 dty2_3 dty2_2 dty2_1 dty2_0 dty1_4 dty1_3 dty1_2 dty1_1 dty1_0
+ dty0_4 dty0_3 dty0_2 dty0_1 dty0_0 dtx6_4 dtx6_3 dtx6_2 dtx6_1 dtx6_0
+ dtx5_4 dtx5_3 dtx5_2 dtx5_1 dtx5_0 dtx4_4 dtx4_3 dtx4_2 dtx4_1 dtx4_0
+ dtx3_4 dtx3_3 dtx3_2 dtx3_1 dtx3_0 dtx2_4 dtx2_3 dtx2_2 dtx2_1 dtx2_0
+ dtx1_4 dtx1_3 dtx1_2 dtx1_1 dtx1_0 dtx0_4 dtx0_3 dtx0_2 dtx0_1 dtx0_0
+ dcal_done dcode_enable dcal ]
+ [ ty6_4 ty6_3 ty6_2 ty6_1 ty6_0 ty5_4 ty5_3 ty5_2 ty5_1 ty5_0 ty4_4 ty4_3
+ ty4_2 ty4_1 ty4_0 ty3_4 ty3_3 ty3_2 ty3_1 ty3_0 ty2_4 ty2_3 ty2_2 ty2_1
+ ty2_0 ty1_4 ty1_3 ty1_2 ty1_1 ty1_0 ty0_4 ty0_3 ty0_2 ty0_1 ty0_0 tx6_4
+ tx6_3 tx6_2 tx6_1 tx6_0 tx5_4 tx5_3 tx5_2 tx5_1 tx5_0 tx4_4 tx4_3 tx4_2
+ tx4_1 tx4_0 tx3_4 tx3_3 tx3_2 tx3_1 tx3_0 tx2_4 tx2_3 tx2_2 tx2_1 tx2_0
+ tx1_4 tx1_3 tx1_2 tx1_1 tx1_0 tx0_4 tx0_3 tx0_2 tx0_1 tx0_0 cal_done
+ code_enable cal ] logic_out

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 400n

* Clock edges cross mid-supply at 2.525 ns + n x 5 ns
let first_edge = 2.5n + 25p
meas tran t_resetn   when v(resetn)=0.9 rise=1
meas tran t_cal      when v(cal)=0.9 fall=1
meas tran t_code     when v(code_enable)=0.9 rise=1
meas tran t_cal_done when v(cal_done)=0.9 rise=1
meas tran cal_at_start find v(cal) at=5n

let edge_resetn = floor((t_resetn - first_edge)/5n)
let cal_fall_cycles    = floor((t_cal - first_edge)/5n) - edge_resetn
let code_enable_cycles = floor((t_code - first_edge)/5n) - edge_resetn
let cal_done_cycles    = floor((t_cal_done - first_edge)/5n) - edge_resetn

echo cal_at_start = $&cal_at_start
echo cal_fall_cycles = $&cal_fall_cycles
echo code_enable_cycles = $&code_enable_cycles
echo cal_done_cycles = $&cal_done_cycles

* Signed trim words, positive on X
let moves = 0
let channel = 0
while channel < 7
  let word = 0
  let weight = 1
  let bit = 0
  while bit < 5
    let word = word + weight*(v(tx{$&channel}_{$&bit}) - v(ty{$&channel}_{$&bit}))/1.8
    let weight = weight*2
    let bit = bit + 1
  end
  meas tran word_min min word from=$&t_cal to=400n
  meas tran word_max max word from=$&t_cal to=400n
  let moves = moves + ((word_max - word_min) gt 0.5)
  let final = word[length(word)-1]
  echo trim_word_$&channel = $&final
  let channel = channel + 1
end
echo trim_moves_after_cal = $&moves
.endc

.end
