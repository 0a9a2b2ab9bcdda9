.include threshold_ladder.spice
.include cal_switch.spice
.include preamp.spice
.include trim_dac.spice
.include latch.spice

.subckt empac vdd vss vcm vrefn sig ibias clk code0 code1 code2 code3 cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b

* LOGIC BUFFERS
Xbcal cal vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_2 $ kit buffer for cal, which drives two blocks
Xbt0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt5 trim5 vss vss vdd vdd trim5_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit

* CHANNEL
Xladder vdd vss vcm vrefn code0 code1 code2 code3 vth threshold_ladder
Xswitch vdd vss vcm vth sig cal_b inp inm cal_switch
Xpreamp vdd vss ibias inp inm outp outm nbias preamp
Xdac vdd vss nbias cal_b trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b outp outm trim_dac
Xlatch vdd vss clk outp outm spike spike_b latch

* WIRE LOADS
* estimated wire loads between blocks, until drawn
Cwvth vth vss 5f
Cwinp inp vss 5f
Cwinm inm vss 5f
Cwoutp outp vss 5f
Cwoutm outm vss 5f
Cwnbias nbias vss 10f
Cwcal cal_b vss 10f
Cwt0 trim0_b vss 10f
Cwt1 trim1_b vss 10f
Cwt2 trim2_b vss 10f
Cwt3 trim3_b vss 10f
Cwt4 trim4_b vss 10f
Cwt5 trim5_b vss 10f
.ends empac
