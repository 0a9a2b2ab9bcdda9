Empac trip: calibration, then a 0.2 mV staircase over 4.4 mV at codes 0, 8 and 15
.include channel.inc
Xdut vdd 0 vcm vrefn sig ibias clk code0 code1 code2 code3 cal_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d spike spike_b empac
.include trip_stimulus.inc

.save v(spike) v(xdut.xcore.inp) v(vcm_src) v(done_d) v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
.tran 5n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata trip.dat v(spike) v(xdut.xcore.inp) v(vcm_src) v(done_d) v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
.endc
.end
