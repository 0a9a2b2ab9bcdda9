Empac input settle: inp and inm after cal falls, and after a 60 mV step of sig with cal low
* The ladder at code 15 drives vth and the recording channel's 2 kOhm drives sig, as in the
* channel. The preamplifier loads inp and inm with the trim DAC at code 32 and the latch held in
* reset on its outputs. Each run puts sig 60 mV below or above vcm, releases cal at 15 us and
* steps sig back to vcm at 18 us.
.param side=-1

* SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 0 5u {vdd})
Vcm vcm_src 0 pwl(0 0 5u 0.9)
Rcm vcm_src vcm 100
Vrefn vrefn_src 0 pwl(0 0 5u 0.836)
Rrefn vrefn_src vrefn 100
Ibias vdd nbias pwl(0 0 5u 2u)

* THRESHOLD AT CODE 15
Vcode code_src 0 pwl(0 0 5u {vdd})
Rcode0 code_src code0 1k
Rcode1 code_src code1 1k
Rcode2 code_src code2 1k
Rcode3 code_src code3 1k
Xladder vdd 0 vcm vrefn code0 code1 code2 code3 vth threshold_ladder

* SIGNAL
Vsig sig_src 0 pwl(0 0 5u {0.9+side*0.06} 18u {0.9+side*0.06} 18.001u 0.9)
Rsig sig_src sig 2k

* CAL
* One kit buffer drives the cal switch and the trim DAC's half unit, as in the comparator core.
Vcal cal_src 0 pwl(0 0 5u {vdd} 15u {vdd} 15.001u 0)
Xbcal cal_src 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* CAL SWITCH
Xswitch vdd 0 vcm vth sig cal inp inm cal_switch

* PREAMPLIFIER AND ITS LOADS
Vlow low_src 0 0
Vhigh high_src 0 pwl(0 0 5u {vdd})
Xblow low_src 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_2
Xbhigh high_src 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_2
Vclk clk 0 0
Xpreamp vdd 0 nbias inp inm outp outm preamp
Xdac vdd 0 nbias cal trim_low trim_low trim_low trim_low trim_low trim_high outp outm trim_dac
Xlatch vdd 0 clk outp outm spike spike_b latch
Cspike spike 0 5f
Cspike_b spike_b 0 5f

.include ../spice/cal_switch.spice
.include ../spice/threshold_ladder.spice
.include ../spice/preamp.spice
.include ../spice/trim_dac.spice
.include ../spice/latch.spice

.save v(inp) v(inm) v(cal) v(vcm) v(vdd)

.control
* Each settling time runs from the edge to the last moment the node is more than 0.1 mV from its
* final value, the mean over the last 0.5 us before the next edge. A node still outside the band
* at the next edge gives the whole 3 us. A sig step may leave inp inside the band, which counts
* as settled at once.
foreach side -1 1
  alterparam side = $side
  reset
  tran 0.1n 21u 0 2n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let expected_mv = $side * 60
  meas tran vcm_level find v(vcm) at=14.9u
  meas tran cal_edge when v(cal)=$&half fall=1 td=14u

  * END OF CALIBRATION
  let window = (time gt cal_edge) * (time lt 17.99u)
  meas tran inp_final avg v(inp) from=17.49u to=17.99u
  meas tran inm_final avg v(inm) from=17.49u to=17.99u
  let inp_band = abs(v(inp) - inp_final) * window
  let inm_band = abs(v(inm) - inm_final) * window
  meas tran inp_settled when inp_band=100u fall=last
  meas tran inm_settled when inm_band=100u fall=last
  let cal_settle = (inp_settled + inm_settled + abs(inp_settled - inm_settled)) / 2 - cal_edge
  let threshold_mv = (vcm_level - inp_final) * 1000
  let signal_mv = (inm_final - vcm_level) * 1000
  if abs(threshold_mv - 60) gt 1
    echo Error: inp settled $&threshold_mv mV below vcm, where code 15 gives 60 mV
  end
  if abs(signal_mv - expected_mv) gt 1
    echo Error: inm settled $&signal_mv mV from vcm against $&expected_mv mV at sig
  end

  * SIGNAL STEP
  let window = (time gt 18u) * (time lt 20.99u)
  meas tran inp_last avg v(inp) from=20.49u to=20.99u
  meas tran inm_last avg v(inm) from=20.49u to=20.99u
  let inp_band = abs(v(inp) - inp_last) * window
  let inm_band = abs(v(inm) - inm_last) * window
  meas tran inm_after when inm_band=100u fall=last
  meas tran inp_kick max inp_band from=18u to=20.99u
  let inp_after = 18e-6
  if inp_kick gt 100e-6
    meas tran inp_kick_end when inp_band=100u fall=last
    let inp_after = inp_kick_end
  end
  let sig_settle = (inp_after + inm_after + abs(inp_after - inm_after)) / 2 - 18e-6
  if abs(inm_last - vcm_level) gt 1e-3
    echo Error: inm did not return to vcm after the sig step
  end
  if $side lt 0
    set cal_below = "$&cal_settle"
    set sig_below = "$&sig_settle"
  else
    set cal_above = "$&cal_settle"
    set sig_above = "$&sig_settle"
  end
end

* FIGURES
let cal_settle_below_ns = $cal_below * 1e9
let cal_settle_above_ns = $cal_above * 1e9
let sig_settle_below_ns = $sig_below * 1e9
let sig_settle_above_ns = $sig_above * 1e9
let times = vector(4)
let times[0] = cal_settle_below_ns
let times[1] = cal_settle_above_ns
let times[2] = sig_settle_below_ns
let times[3] = sig_settle_above_ns
let input_settle_ns = vecmax(times)
print cal_settle_below_ns cal_settle_above_ns sig_settle_below_ns sig_settle_above_ns input_settle_ns
.endc
.end
