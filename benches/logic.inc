* ANALOG TO DIGITAL
aempac_logic_in [clk rst_n_a spike cfg_data4_a cfg_data3_a cfg_data2_a cfg_data1_a cfg_data0_a
+ cfg_addr5_a cfg_addr4_a cfg_addr3_a cfg_addr2_a cfg_addr1_a cfg_addr0_a cfg_we_a]
+ [clk_dig rst_n_dig spike_dig cfg_data4_dig cfg_data3_dig cfg_data2_dig cfg_data1_dig
+ cfg_data0_dig cfg_addr5_dig cfg_addr4_dig cfg_addr3_dig cfg_addr2_dig cfg_addr1_dig
+ cfg_addr0_dig cfg_we_dig] empac_logic_adc
.model empac_logic_adc adc_bridge (in_low={vdd/2-0.05} in_high={vdd/2+0.05}
+ rise_delay=0.1n fall_delay=0.1n)

* CALIBRATION AND SCAN LOGIC
* Vector bits are listed MSB first: din = {cfg_data, cfg_addr, cfg_we, spike, rst_n, clk},
* dout = {event_channel, event_valid, group, sel, code, done, cal, trim}, 30 bits, because
* bits above 30 of a d_cosim vector read wrong; decision and cfg_rdata stay out of these runs.
aempac_logic [cfg_data4_dig cfg_data3_dig cfg_data2_dig cfg_data1_dig cfg_data0_dig
+ cfg_addr5_dig cfg_addr4_dig cfg_addr3_dig cfg_addr2_dig cfg_addr1_dig cfg_addr0_dig cfg_we_dig
+ spike_dig rst_n_dig clk_dig]
+ [event_channel4_dig event_channel3_dig event_channel2_dig event_channel1_dig event_channel0_dig
+ event_valid_dig group3_dig group2_dig group1_dig group0_dig sel7_dig sel6_dig sel5_dig sel4_dig
+ sel3_dig sel2_dig sel1_dig sel0_dig code3_dig code2_dig code1_dig code0_dig done_dig cal_dig
+ trim5_dig trim4_dig trim3_dig trim2_dig trim1_dig trim0_dig]
+ empac_logic_model
.model empac_logic_model d_cosim (simulation="$ROOT/build/cosim/empac_logic_cosim.so" delay=0.3n)

* DIGITAL TO ANALOG
aempac_logic_out [event_channel4_dig event_channel3_dig event_channel2_dig event_channel1_dig
+ event_channel0_dig event_valid_dig group3_dig group2_dig group1_dig group0_dig sel7_dig sel6_dig
+ sel5_dig sel4_dig sel3_dig sel2_dig sel1_dig sel0_dig code3_dig code2_dig code1_dig code0_dig
+ done_dig cal_dig trim5_dig trim4_dig trim3_dig trim2_dig trim1_dig trim0_dig]
+ [event_channel4_d event_channel3_d event_channel2_d event_channel1_d event_channel0_d
+ event_valid_d group3_d group2_d group1_d group0_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d
+ sel1_d sel0_d code3_d code2_d code1_d code0_d done_d cal_d trim5_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d]
+ empac_logic_dac
.model empac_logic_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)
