Empac input_mux: settling of a 0.9 V step between channels 7 and 8, out loaded by 0.6 pF
.param vcm=0.9 high=1.35 low=0.45

* SUPPLY
Vdd vdd 0 {vdd}

* RECORDING CHANNELS
* Channels 7 and 8 sit 0.45 V either side of vcm, and the rest share one source at vcm, each
* through 2 kOhm.
Vhigh src_high 0 {high}
Vlow src_low 0 {low}
Vrest src_rest 0 {vcm}
Rsig7 src_high in7 2k
Rsig8 src_low in8 2k
Rsig0 src_rest in0 2k
Rsig1 src_rest in1 2k
Rsig2 src_rest in2 2k
Rsig3 src_rest in3 2k
Rsig4 src_rest in4 2k
Rsig5 src_rest in5 2k
Rsig6 src_rest in6 2k
Rsig9 src_rest in9 2k
Rsig10 src_rest in10 2k
Rsig11 src_rest in11 2k
Rsig12 src_rest in12 2k
Rsig13 src_rest in13 2k
Rsig14 src_rest in14 2k
Rsig15 src_rest in15 2k
Rsig16 src_rest in16 2k
Rsig17 src_rest in17 2k
Rsig18 src_rest in18 2k
Rsig19 src_rest in19 2k
Rsig20 src_rest in20 2k
Rsig21 src_rest in21 2k
Rsig22 src_rest in22 2k
Rsig23 src_rest in23 2k
Rsig24 src_rest in24 2k
Rsig25 src_rest in25 2k
Rsig26 src_rest in26 2k
Rsig27 src_rest in27 2k
Rsig28 src_rest in28 2k
Rsig29 src_rest in29 2k
Rsig30 src_rest in30 2k
Rsig31 src_rest in31 2k

* SELECT AND GROUP LINES
* Channel 7 until 1 us, channel 8 until 3 us, then channel 7 again: each step moves sel7 and sel0,
* group0 and group1 at once, through the kit buffers as in empac32.
Vsel0 sel0_s 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
Vsel7 sel7_s 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 3u 0 3.0001u {vdd})
Vgroup0 group0_s 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 3u 0 3.0001u {vdd})
Vgroup1 group1_s 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
Voff off_s 0 0
Xbs0 sel0_s 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xbs1 off_s 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xbs2 off_s 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xbs3 off_s 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
Xbs4 off_s 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
Xbs5 off_s 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_2
Xbs6 off_s 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_2
Xbs7 sel7_s 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_2
Xbg0 group0_s 0 0 vdd vdd group0 sky130_fd_sc_hd__buf_2
Xbg1 group1_s 0 0 vdd vdd group1 sky130_fd_sc_hd__buf_2
Xbg2 off_s 0 0 vdd vdd group2 sky130_fd_sc_hd__buf_2
Xbg3 off_s 0 0 vdd vdd group3 sky130_fd_sc_hd__buf_2

* MUX AND LOAD
Xmux vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 group0 group1 group2 group3 out input_mux
Cload out 0 0.6p
.include ../spice/input_mux.spice

.save v(out)

.control
tran 0.1n 5u 0 0.2n

* SETTLING
* Each final level is the mean over the last 200 ns of its 2 us window. A step that never leaves
* the band leaves its measure undefined, so no figure is printed and the run fails.
let fall_window = (time gt 1u) * (time lt 2.99u)
meas tran final_fall avg v(out) from=2.79u to=2.99u
let fall_band = abs(v(out) - final_fall) * fall_window
meas tran settled_fall when fall_band=100u fall=last
let rise_window = (time gt 3u) * (time lt 4.99u)
meas tran final_rise avg v(out) from=4.79u to=4.99u
let rise_band = abs(v(out) - final_rise) * rise_window
meas tran settled_rise when rise_band=100u fall=last

* FIGURES
let settle_fall_ns = (settled_fall - 1u) * 1e9
let settle_rise_ns = (settled_rise - 3u) * 1e9
let settle_ns = settle_fall_ns
if settle_rise_ns gt settle_fall_ns
  let settle_ns = settle_rise_ns
end
let final_fall_v = final_fall
let final_rise_v = final_rise
print final_fall_v final_rise_v settle_fall_ns settle_rise_ns settle_ns
.endc
.end
