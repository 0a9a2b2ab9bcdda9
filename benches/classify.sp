Empac classify: supply ramp, calibration, then 64 samples 3 mV either side of code 8
.include channel.inc
Xdut vdd 0 vcm vrefn sig ibias clk code0 code1 code2 code3 cal_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d spike spike_b empac
.include classify_stimulus.inc

.save v(vdd) i(vdd) v(spike) v(done_d) v(cal_d) v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
* Clock edges and input steps are breakpoints, so the 50 ns ceiling sets only the quiet steps.
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata classify.dat v(vdd) i(vdd) v(spike) v(done_d) v(cal_d) v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
.endc
.end
