Empac classify: calibration, 64 samples at code 8 on one channel, then two frames of 32 channels and two crosstalk searches
* KLU solves these runs faster than the default sparse solver, with every printed figure the same.
.option klu
.include channel32.inc
Xdut vdd 0 vcm vrefn sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 sig10 sig11 sig12 sig13 sig14 sig15
+ sig16 sig17 sig18 sig19 sig20 sig21 sig22 sig23 sig24 sig25 sig26 sig27 sig28 sig29 sig30 sig31 ibias clk
+ code0_d code1_d code2_d code3_d sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ group0_d group1_d group2_d group3_d cal_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d spike spike_b empac32
.include classify_stimulus.inc

* SEARCH SOURCE
* The control script moves channel 1's source between its decisions, on top of its tap level.
Vsearch sig1_src sig1_base dc 0

.save v(vdd) i(vdd) v(spike) v(spike_b) v(vcm_src) v(sig1_src) v(done_d) v(cal_d)
+ v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
+ v(sig0) v(sig1) v(sig2) v(sig3) v(sig4) v(sig5) v(sig6) v(sig7) v(sig8) v(sig9) v(sig10) v(sig11) v(sig12)
+ v(sig13) v(sig14) v(sig15) v(sig16) v(sig17) v(sig18) v(sig19) v(sig20) v(sig21) v(sig22) v(sig23) v(sig24)
+ v(sig25) v(sig26) v(sig27) v(sig28) v(sig29) v(sig30) v(sig31)
+ v(code0_d) v(code1_d) v(code2_d) v(code3_d) v(sel0_d) v(sel1_d) v(sel2_d) v(sel3_d) v(sel4_d) v(sel5_d)
+ v(sel6_d) v(sel7_d) v(group0_d) v(group1_d) v(group2_d) v(group3_d) v(event_valid_d) v(event_channel0_d)
+ v(event_channel1_d) v(event_channel2_d) v(event_channel3_d) v(event_channel4_d)
+ v(xdut.xchannel.xcore_inp) v(xdut.xchannel.xcore_inm)
* Clock edges and input steps are breakpoints, so the 50 ns ceiling sets only the quiet steps.
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames

* DECISION TIMES
stop when time = $&search_arm
let segment = 0
while segment < search_segments
  let index = 0
  while index < search_decisions
    let when = search_first + (segment * search_stride + index * search_step) * 1e-6
    stop when time = $&when
    let index = index + 1
  end
  let segment = segment + 1
end

* SEARCH
* Each trip point is searched from the top of the window, then the bottom, then by bisection.
* A spike decision puts the trip point above the level that gave it.
run
alter vsearch dc = $&search_window
resume
let segment = 0
while segment < search_segments
  let below = -search_window
  let above = search_window
  let index = 0
  while index < search_decisions
    let decision = v(spike)[length(v(spike)) - 1] gt v(spike_b)[length(v(spike_b)) - 1]
    let level = @vsearch[dc]
    if decision
      let below = level
    else
      let above = level
    end
    let next = (below + above) / 2
    if index = 0
      let next = -search_window
    end
    if index = search_decisions - 1
      let next = search_window
    end
    alter vsearch dc = $&next
    let index = index + 1
    resume
  end
  let segment = segment + 1
end

* signoff renames a probe only into an extracted cell that the deck instantiates itself, so the
* comparator's inputs inside the extracted channel take the names that the extraction gives them.
let core_inp = v(xdut.xchannel.xcore_inp)
let core_inm = v(xdut.xchannel.xcore_inm)
wrdata classify.dat v(vdd) i(vdd) v(spike) v(vcm_src) v(sig1_src) v(done_d) v(cal_d)
+ v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
+ v(sig0) v(sig1) v(sig2) v(sig3) v(sig4) v(sig5) v(sig6) v(sig7) v(sig8) v(sig9) v(sig10) v(sig11) v(sig12)
+ v(sig13) v(sig14) v(sig15) v(sig16) v(sig17) v(sig18) v(sig19) v(sig20) v(sig21) v(sig22) v(sig23) v(sig24)
+ v(sig25) v(sig26) v(sig27) v(sig28) v(sig29) v(sig30) v(sig31)
+ v(code0_d) v(code1_d) v(code2_d) v(code3_d) v(sel0_d) v(sel1_d) v(sel2_d) v(sel3_d) v(sel4_d) v(sel5_d)
+ v(sel6_d) v(sel7_d) v(group0_d) v(group1_d) v(group2_d) v(group3_d) v(event_valid_d) v(event_channel0_d)
+ v(event_channel1_d) v(event_channel2_d) v(event_channel3_d) v(event_channel4_d)
+ core_inp core_inm
.endc
.end
