* ANALOG TO DIGITAL
aempac_cal_in [clk rst_n_a spike] [clk_dig rst_n_dig spike_dig] empac_cal_adc
.model empac_cal_adc adc_bridge (in_low={vdd/2-0.05} in_high={vdd/2+0.05}
+ rise_delay=0.1n fall_delay=0.1n)

* CALIBRATION LOGIC
* Vector bits are listed MSB first: din = {spike, rst_n, clk}, dout = {done, cal, trim[5:0]}.
aempac_cal [spike_dig rst_n_dig clk_dig]
+ [done_dig cal_dig trim5_dig trim4_dig trim3_dig trim2_dig trim1_dig trim0_dig]
+ empac_cal_logic
.model empac_cal_logic d_cosim (simulation="$ROOT/build/cosim/empac_cal_cosim.so" delay=0.3n)

* DIGITAL TO ANALOG
aempac_cal_out [cal_dig trim0_dig trim1_dig trim2_dig trim3_dig trim4_dig trim5_dig done_dig]
+ [cal_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d done_d] empac_cal_dac
.model empac_cal_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)
