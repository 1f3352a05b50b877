* logic_cosim.sp: calibration logic in d_cosim against offset comparator stand-ins
* -----------------------------------------------------------------------------
* logic_cosim.sp
* d_cosim run of the calibration logic
* -----------------------------------------------------------------------------

* Run from the project root after scripts/build_rtl.tcl. ivlng.so opens the
* vvp named in sim_args relative to the working directory of ngspice.

.param vdd=1.8 period=5n tedge=50p step=1.6m

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* RESETN rises at 12.3 ns, pulses low in the search of that first run and
* rises again at 122.3 ns. The sequence, word and centring checks are taken
* on the second run.
vclk    clk    0 pulse(0 {vdd} 2.5n {tedge} {tedge} {period/2-tedge} {period})
vresetn resetn 0 pwl(0 0 12.3n 0 {12.3n+tedge} {vdd} 112.3n {vdd}
+ {112.3n+tedge} 0 122.3n 0 {122.3n+tedge} {vdd})

* Channel 0 decides inverted on the evaluation that a phase must skip and on
* the three after it (the evaluations that end on falling edges 3 to 6 after
* the second RESETN rise, then every 8 cycles). A vote window that takes the
* skipped evaluation sees four inverted votes of seven and loses the word.
vflip   flip   0 pulse(0 {vdd} 131.25n {tedge} {tedge} 17.4n {8*period})

* -----------------------------------------------------------------------------
* Comparator models
* -----------------------------------------------------------------------------

* Offset in volts. Each trim unit on X pulls the decision towards 0 by one
* step, and each centring unit moves it by half a step against its own
* node's trim. flip at vdd inverts the decision.
.subckt offset_comparator tx0 tx1 tx2 tx3 tx4 ty0 ty1 ty2 ty3 ty4 cx cy flip err
+ offset=0
berr err 0 v = ({offset} - {step/vdd}*((v(tx0)-v(ty0)) + 2*(v(tx1)-v(ty1))
+ + 4*(v(tx2)-v(ty2)) + 8*(v(tx3)-v(ty3)) + 16*(v(tx4)-v(ty4)))
+ + {step/(2*vdd)}*(v(cy)-v(cx))) * (1 - 2*v(flip)/{vdd})
.ends

* Words expected: 13, -5, 31, -31, 0, -2 and 19. Channel 4 sits on its
* threshold, and either sign must end at word 0.
xcmp0 tx0_0 tx0_1 tx0_2 tx0_3 tx0_4 ty0_0 ty0_1 ty0_2 ty0_3 ty0_4 cx0 cy0 flip err0
+ offset_comparator offset=20.5m
xcmp1 tx1_0 tx1_1 tx1_2 tx1_3 tx1_4 ty1_0 ty1_1 ty1_2 ty1_3 ty1_4 cx1 cy1 0 err1
+ offset_comparator offset=-8.3m
xcmp2 tx2_0 tx2_1 tx2_2 tx2_3 tx2_4 ty2_0 ty2_1 ty2_2 ty2_3 ty2_4 cx2 cy2 0 err2
+ offset_comparator offset=60m
xcmp3 tx3_0 tx3_1 tx3_2 tx3_3 tx3_4 ty3_0 ty3_1 ty3_2 ty3_3 ty3_4 cx3 cy3 0 err3
+ offset_comparator offset=-52m
xcmp4 tx4_0 tx4_1 tx4_2 tx4_3 tx4_4 ty4_0 ty4_1 ty4_2 ty4_3 ty4_4 cx4 cy4 0 err4
+ offset_comparator offset=0
xcmp5 tx5_0 tx5_1 tx5_2 tx5_3 tx5_4 ty5_0 ty5_1 ty5_2 ty5_3 ty5_4 cx5 cy5 0 err5
+ offset_comparator offset=-3m
xcmp6 tx6_0 tx6_1 tx6_2 tx6_3 tx6_4 ty6_0 ty6_1 ty6_2 ty6_3 ty6_4 cx6 cy6 0 err6
+ offset_comparator offset=31m

* -----------------------------------------------------------------------------
* Bridges, latches and decision register
* -----------------------------------------------------------------------------

.model logic_in   adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model sign_in    adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p
.model comparator_latch   d_dff clk_delay=100p
.model decision_register  d_dff clk_delay=100p reset_delay=100p

abr_in  [clk resetn] [dclk dresetn] logic_in
abr_cmp [err0 err1 err2 err3 err4 err5 err6]
+ [dcmp0 dcmp1 dcmp2 dcmp3 dcmp4 dcmp5 dcmp6] sign_in

* The latch takes the decision of the evaluation that starts on a rising
* edge, and the register passes it to the logic on the next one.
alat0 dcmp0 dclk NULL NULL dlat0 NULL comparator_latch
alat1 dcmp1 dclk NULL NULL dlat1 NULL comparator_latch
alat2 dcmp2 dclk NULL NULL dlat2 NULL comparator_latch
alat3 dcmp3 dclk NULL NULL dlat3 NULL comparator_latch
alat4 dcmp4 dclk NULL NULL dlat4 NULL comparator_latch
alat5 dcmp5 dclk NULL NULL dlat5 NULL comparator_latch
alat6 dcmp6 dclk NULL NULL dlat6 NULL comparator_latch

areg0 dlat0 dclk NULL ~dresetn ddec0 NULL decision_register
areg1 dlat1 dclk NULL ~dresetn ddec1 NULL decision_register
areg2 dlat2 dclk NULL ~dresetn ddec2 NULL decision_register
areg3 dlat3 dclk NULL ~dresetn ddec3 NULL decision_register
areg4 dlat4 dclk NULL ~dresetn ddec4 NULL decision_register
areg5 dlat5 dclk NULL ~dresetn ddec5 NULL decision_register
areg6 dlat6 dclk NULL ~dresetn ddec6 NULL decision_register

* -----------------------------------------------------------------------------
* Calibration logic
* -----------------------------------------------------------------------------

* Vector bits are listed most significant first.
.model calibration_logic d_cosim simulation="/usr/local/lib/ngspice/ivlng.so"
+ sim_args=["build/rtl/calibration_cosim.vvp"] delay=100p

adut [ ddec6 ddec5 ddec4 ddec3 ddec2 ddec1 ddec0 dresetn dclk ]
+ [ dcy6 dcy5 dcy4 dcy3 dcy2 dcy1 dcy0 dcx6 dcx5 dcx4 dcx3 dcx2 dcx1 dcx0
+ dty6_4 dty6_3 dty6_2 dty6_1 dty6_0 dty5_4 dty5_3 dty5_2 dty5_1 dty5_0
+ dty4_4 dty4_3 dty4_2 dty4_1 dty4_0 dty3_4 dty3_3 dty3_2 dty3_1 dty3_0
+ dty2_4 dty2_3 dty2_2 dty2_1 dty2_0 dty1_4 dty1_3 dty1_2 dty1_1 dty1_0
+ dty0_4 dty0_3 dty0_2 dty0_1 dty0_0 dtx6_4 dtx6_3 dtx6_2 dtx6_1 dtx6_0
+ dtx5_4 dtx5_3 dtx5_2 dtx5_1 dtx5_0 dtx4_4 dtx4_3 dtx4_2 dtx4_1 dtx4_0
+ dtx3_4 dtx3_3 dtx3_2 dtx3_1 dtx3_0 dtx2_4 dtx2_3 dtx2_2 dtx2_1 dtx2_0
+ dtx1_4 dtx1_3 dtx1_2 dtx1_1 dtx1_0 dtx0_4 dtx0_3 dtx0_2 dtx0_1 dtx0_0
+ dcal_done dcode_enable dcal ] calibration_logic

aout [ dcy6 dcy5 dcy4 dcy3 dcy2 dcy1 dcy0 dcx6 dcx5 dcx4 dcx3 dcx2 dcx1 dcx0
+ dty6_4 dty6_3 dty6_2 dty6_1 dty6_0 dty5_4 dty5_3 dty5_2 dty5_1 dty5_0
+ dty4_4 dty4_3 dty4_2 dty4_1 dty4_0 dty3_4 dty3_3 dty3_2 dty3_1 dty3_0
+ dty2_4 dty2_3 dty2_2 dty2_1 dty2_0 dty1_4 dty1_3 dty1_2 dty1_1 dty1_0
+ dty0_4 dty0_3 dty0_2 dty0_1 dty0_0 dtx6_4 dtx6_3 dtx6_2 dtx6_1 dtx6_0
+ dtx5_4 dtx5_3 dtx5_2 dtx5_1 dtx5_0 dtx4_4 dtx4_3 dtx4_2 dtx4_1 dtx4_0
+ dtx3_4 dtx3_3 dtx3_2 dtx3_1 dtx3_0 dtx2_4 dtx2_3 dtx2_2 dtx2_1 dtx2_0
+ dtx1_4 dtx1_3 dtx1_2 dtx1_1 dtx1_0 dtx0_4 dtx0_3 dtx0_2 dtx0_1 dtx0_0
+ dcal_done dcode_enable dcal ]
+ [ cy6 cy5 cy4 cy3 cy2 cy1 cy0 cx6 cx5 cx4 cx3 cx2 cx1 cx0
+ ty6_4 ty6_3 ty6_2 ty6_1 ty6_0 ty5_4 ty5_3 ty5_2 ty5_1 ty5_0 ty4_4 ty4_3
+ ty4_2 ty4_1 ty4_0 ty3_4 ty3_3 ty3_2 ty3_1 ty3_0 ty2_4 ty2_3 ty2_2 ty2_1
+ ty2_0 ty1_4 ty1_3 ty1_2 ty1_1 ty1_0 ty0_4 ty0_3 ty0_2 ty0_1 ty0_0 tx6_4
+ tx6_3 tx6_2 tx6_1 tx6_0 tx5_4 tx5_3 tx5_2 tx5_1 tx5_0 tx4_4 tx4_3 tx4_2
+ tx4_1 tx4_0 tx3_4 tx3_3 tx3_2 tx3_1 tx3_0 tx2_4 tx2_3 tx2_2 tx2_1 tx2_0
+ tx1_4 tx1_3 tx1_2 tx1_1 tx1_0 tx0_4 tx0_3 tx0_2 tx0_1 tx0_0 cal_done
+ code_enable cal ] logic_out

* -----------------------------------------------------------------------------
* Run and measures
* -----------------------------------------------------------------------------

* A cycle count is the number of falling clock edges from the RESETN rise
* up to the event, because the logic updates on falling edges.
.control
set num_threads=1
tran 10p 470n

let period = 5n
let stop = 470n
meas tran first_fall when v(clk)=0.9 fall=1
meas tran t_pulse    when v(resetn)=0.9 fall=1
meas tran t_resetn   when v(resetn)=0.9 rise=2
meas tran t_cal      when v(cal)=0.9 fall=1 td=$&t_resetn
meas tran t_code     when v(code_enable)=0.9 rise=1 td=$&t_resetn
meas tran t_cal_done when v(cal_done)=0.9 rise=1 td=$&t_resetn

let edge_resetn = floor((t_resetn - first_fall)/period)
let cal_fall_cycles    = floor((t_cal - first_fall)/period) - edge_resetn
let code_enable_cycles = floor((t_code - first_fall)/period) - edge_resetn
let cal_done_cycles    = floor((t_cal_done - first_fall)/period) - edge_resetn
echo cal_fall_cycles = $&cal_fall_cycles
echo code_enable_cycles = $&code_enable_cycles
echo cal_done_cycles = $&cal_done_cycles

* Outputs away from their reset level (CAL high, all else low), read in
* the first reset and 5 ns into the pulse. A mid-level output counts too.
let away = (v(cal) lt 1.35) + (v(code_enable) gt 0.45) + (v(cal_done) gt 0.45)
let channel = 0
while channel < 7
  let away = away + (v(cx{$&channel}) gt 0.45) + (v(cy{$&channel}) gt 0.45)
  let bit = 0
  while bit < 5
    let away = away + (v(tx{$&channel}_{$&bit}) gt 0.45)
    let away = away + (v(ty{$&channel}_{$&bit}) gt 0.45)
    let bit = bit + 1
  end
  let channel = channel + 1
end
let t_in_pulse = t_pulse + 5n
meas tran away_at_start find away at=5n
meas tran away_in_pulse find away at=$&t_in_pulse
echo reset_errors = $&away_at_start
echo pulse_reset_errors = $&away_in_pulse

* Trim words, positive on X. The window opens 1 ns before CAL falls, so a
* trim change on the CAL edge counts as a move.
let t_frozen = t_cal - 1n
let t_released = t_cal + 0.5n
let moves = 0
let centred_after = 0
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
  meas tran word_min min word from=$&t_frozen to=$&stop
  meas tran word_max max word from=$&t_frozen to=$&stop
  let moves = moves + ((word_max - word_min) gt 0.5)
  let final = word[length(word)-1]
  echo trim_word_$&channel = $&final

* Centring. The search opens with the MSB on the sign's bank, and the unit
* on the other node must rise on that edge and fall with CAL.
  let msb = v(tx{$&channel}_4) + v(ty{$&channel}_4)
  meas tran t_search when msb=0.9 rise=1 td=$&t_resetn
  let t_probe = t_search + 1n
  meas tran msb_x find v(tx{$&channel}_4) at=$&t_probe
  let on_x = msb_x gt 0.9
  let centre = on_x*v(cy{$&channel}) + (1 - on_x)*v(cx{$&channel})
  let other = on_x*v(cx{$&channel}) + (1 - on_x)*v(cy{$&channel})
  meas tran t_on  when centre=0.9 rise=1 td=$&t_resetn
  meas tran t_off when centre=0.9 fall=1 td=$&t_resetn
  let t_before = t_search - 1n
  let t_after = t_off + 0.5n
  meas tran centre_before max centre from=$&t_resetn to=$&t_before
  meas tran centre_after  max centre from=$&t_after to=$&stop
  meas tran other_max     max other from=$&t_resetn to=$&stop
  let stray = (centre_before gt 0.45) + (centre_after gt 0.45) + (other_max gt 0.45)
  let search_cycles = floor((t_search - first_fall)/period) - edge_resetn
  let on_cycles = floor((t_on - first_fall)/period) - edge_resetn
  let off_cycles = floor((t_off - first_fall)/period) - edge_resetn
  echo search_cycles_$&channel = $&search_cycles
  echo centre_on_cycles_$&channel = $&on_cycles
  echo centre_off_cycles_$&channel = $&off_cycles
  echo centre_stray_$&channel = $&stray

  let both = v(cx{$&channel}) + v(cy{$&channel})
  meas tran both_max max both from=$&t_released to=$&stop
  let centred_after = centred_after + (both_max gt 0.45)
  let channel = channel + 1
end
echo trim_moves_after_cal = $&moves
echo centre_on_after_cal = $&centred_after
.endc

.end
