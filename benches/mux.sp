Empac mux: pass error, settling between channels and kick into the recording channel through input_mux
* The mux drives the comparator core as sig does in the channel, with cal low, trim at 32 and
* the latch held in reset. The select lines reach the mux through the kit buffers and wire loads
* of empac32.
.param level7=1.35 level8=0.45 level9=1.35 level10=0.45 level16=1.35 rest=0.9

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100

* RECORDING CHANNELS
* Channels 7, 8, 9, 10 and 16 have sources of their own and the rest share one, each through 2 kOhm.
Vsig7 src7 0 {level7}
Vsig8 src8 0 {level8}
Vsig9 src9 0 {level9}
Vsig10 src10 0 {level10}
Vsig16 src16 0 {level16}
Vrest src_rest 0 {rest}
Rsig7 src7 sig7 2k
Rsig8 src8 sig8 2k
Rsig9 src9 sig9 2k
Rsig10 src10 sig10 2k
Rsig16 src16 sig16 2k
Rsig0 src_rest sig0 2k
Rsig1 src_rest sig1 2k
Rsig2 src_rest sig2 2k
Rsig3 src_rest sig3 2k
Rsig4 src_rest sig4 2k
Rsig5 src_rest sig5 2k
Rsig6 src_rest sig6 2k
Rsig11 src_rest sig11 2k
Rsig12 src_rest sig12 2k
Rsig13 src_rest sig13 2k
Rsig14 src_rest sig14 2k
Rsig15 src_rest sig15 2k
Rsig17 src_rest sig17 2k
Rsig18 src_rest sig18 2k
Rsig19 src_rest sig19 2k
Rsig20 src_rest sig20 2k
Rsig21 src_rest sig21 2k
Rsig22 src_rest sig22 2k
Rsig23 src_rest sig23 2k
Rsig24 src_rest sig24 2k
Rsig25 src_rest sig25 2k
Rsig26 src_rest sig26 2k
Rsig27 src_rest sig27 2k
Rsig28 src_rest sig28 2k
Rsig29 src_rest sig29 2k
Rsig30 src_rest sig30 2k
Rsig31 src_rest sig31 2k

* SELECT AND GROUP LINES
* One channel a microsecond: 7, 8, 9, 10, then 16. The steps cross a group boundary falling,
* stay in group 1 rising and falling, and cross a group boundary rising.
Vsel0 sel0_s 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd})
Vsel1 sel1_s 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0)
Vsel2 sel2_s 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
Vsel7 sel7_s 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Vgroup0 group0_s 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
Vgroup1 group1_s 0 pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0)
Vgroup2 group2_s 0 pwl(0 0 4u 0 4.0001u {vdd})
Vlow low_s 0 0
Vhigh high_s 0 {vdd}
Xbs0 sel0_s 0 0 vdd vdd sel0_b sky130_fd_sc_hd__buf_2
Xbs1 sel1_s 0 0 vdd vdd sel1_b sky130_fd_sc_hd__buf_2
Xbs2 sel2_s 0 0 vdd vdd sel2_b sky130_fd_sc_hd__buf_2
Xbs3 low_s 0 0 vdd vdd sel3_b sky130_fd_sc_hd__buf_2
Xbs4 low_s 0 0 vdd vdd sel4_b sky130_fd_sc_hd__buf_2
Xbs5 low_s 0 0 vdd vdd sel5_b sky130_fd_sc_hd__buf_2
Xbs6 low_s 0 0 vdd vdd sel6_b sky130_fd_sc_hd__buf_2
Xbs7 sel7_s 0 0 vdd vdd sel7_b sky130_fd_sc_hd__buf_2
Xbg0 group0_s 0 0 vdd vdd group0_b sky130_fd_sc_hd__buf_2
Xbg1 group1_s 0 0 vdd vdd group1_b sky130_fd_sc_hd__buf_2
Xbg2 group2_s 0 0 vdd vdd group2_b sky130_fd_sc_hd__buf_2
Xbg3 low_s 0 0 vdd vdd group3_b sky130_fd_sc_hd__buf_2
Cws0 sel0_b 0 10f
Cws1 sel1_b 0 10f
Cws2 sel2_b 0 10f
Cws3 sel3_b 0 10f
Cws4 sel4_b 0 10f
Cws5 sel5_b 0 10f
Cws6 sel6_b 0 10f
Cws7 sel7_b 0 10f
Cwg0 group0_b 0 10f
Cwg1 group1_b 0 10f
Cwg2 group2_b 0 10f
Cwg3 group3_b 0 10f

* MUX AND LOAD
Xmux vdd 0 sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 sig10 sig11 sig12 sig13 sig14 sig15 sig16 sig17 sig18 sig19 sig20 sig21 sig22 sig23 sig24 sig25 sig26 sig27 sig28 sig29 sig30 sig31 sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b group0_b group1_b group2_b group3_b out input_mux
Cwout out 0 10f
Xcore vdd 0 vcm vcm out ibias low_s low_s low_s low_s low_s low_s low_s high_s spike spike_b comparator
.include ../spice/input_mux.spice
.include ../spice/comparator.spice

.save v(out) v(xcore.inm) v(sig8) v(sig9) v(sig10) v(sig16)

.control
* PASS ERROR
* Channel 7 is selected, its source at vcm - 0.5 V, vcm or vcm + 0.5 V and every other source at
* the far extreme (both extremes for vcm). The error is read from the operating point.
set low_text = 0
set mid_text = 0
set high_text = 0
set inm_text = 0
foreach chosen 0.4 0.9 1.4
  foreach others 0.4 1.4
    if abs($chosen - $others) gt 0.4
      alterparam level7 = $chosen
      alterparam level8 = $others
      alterparam level9 = $others
      alterparam level10 = $others
      alterparam level16 = $others
      alterparam rest = $others
      reset
      op
      let error_mv = abs(v(out) - $chosen) * 1000
      let inm_error_mv = abs(v(xcore.inm) - $chosen) * 1000
      if $chosen lt 0.5
        let worst = ($low_text + error_mv + abs($low_text - error_mv)) / 2
        set low_text = "$&worst"
      end
      if abs($chosen - 0.9) lt 0.1
        let worst = ($mid_text + error_mv + abs($mid_text - error_mv)) / 2
        set mid_text = "$&worst"
      end
      if $chosen gt 1.3
        let worst = ($high_text + error_mv + abs($high_text - error_mv)) / 2
        set high_text = "$&worst"
      end
      let worst = ($inm_text + inm_error_mv + abs($inm_text - inm_error_mv)) / 2
      set inm_text = "$&worst"
      destroy all
    end
  end
end

* STEPS BETWEEN CHANNELS
* Each step is judged over the microsecond after it, against the level at its end: inm to
* 0.05 mV and the new channel's input, after its 2 kOhm, to 1 mV.
alterparam level7 = 1.35
alterparam level8 = 0.45
alterparam level9 = 1.35
alterparam level10 = 0.45
alterparam level16 = 1.35
alterparam rest = 0.9
reset
tran 0.1n 5u 0 0.5n
* Each step's measures carry the channel's number, so a measure that fails leaves its step at
* -1 instead of the step before's value, and no figure is printed.
let settle = vector(4) * 0 - 1
let kick = vector(4) * 0 - 1
let kick_settle = vector(4) * 0 - 1
let step = 0
foreach channel 8 9 10 16
  let start = (step + 1) * 1e-6
  let finish = start + 0.99e-6
  let window = (time gt start) * (time lt finish)
  meas tran inm_final_$channel find v(xcore.inm) at=$&finish
  let inm_band = abs(v(xcore.inm) - inm_final_$channel) * window
  meas tran inm_settled_$channel when inm_band=50u fall=last
  meas tran input_before_$channel find v(sig$channel) at=$&start
  meas tran input_final_$channel find v(sig$channel) at=$&finish
  let input_kick = abs(v(sig$channel) - input_before_$channel) * window
  meas tran input_peak_$channel max input_kick from=$&start to=$&finish
  let input_band = abs(v(sig$channel) - input_final_$channel) * window
  meas tran input_settled_$channel when input_band=1m fall=last
  let settle[step] = (inm_settled_$channel - start) * 1e9
  let kick[step] = input_peak_$channel * 1000
  let kick_settle[step] = (input_settled_$channel - start) * 1e9
  let step = step + 1
end

* FIGURES
let pass_error_low_mv = $low_text
let pass_error_mid_mv = $mid_text
let pass_error_high_mv = $high_text
let errors = vector(3)
let errors[0] = pass_error_low_mv
let errors[1] = pass_error_mid_mv
let errors[2] = pass_error_high_mv
let pass_error_mv = vecmax(errors)
let pass_error_inm_mv = $inm_text
let settle_group_fall_ns = settle[0]
let settle_select_rise_ns = settle[1]
let settle_select_fall_ns = settle[2]
let settle_group_rise_ns = settle[3]
let settle_ns = vecmax(settle)
let kick_group_fall_mv = kick[0]
let kick_select_rise_mv = kick[1]
let kick_select_fall_mv = kick[2]
let kick_group_rise_mv = kick[3]
let kick_mv = vecmax(kick)
let kick_settle_ns = vecmax(kick_settle)
if vecmin(settle) lt 0 or vecmin(kick) lt 0 or vecmin(kick_settle) lt 0
  echo Error: a step between channels left a measure undefined
else
  print pass_error_low_mv pass_error_mid_mv pass_error_high_mv pass_error_mv pass_error_inm_mv
  print settle_group_fall_ns settle_select_rise_ns settle_select_fall_ns settle_group_rise_ns settle_ns
  print kick_group_fall_mv kick_select_rise_mv kick_select_fall_mv kick_group_rise_mv kick_mv kick_settle_ns
end
.endc
.end
