.include empac.spice
.include input_mux.spice

.subckt empac32 vdd vss vcm vrefn sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 sig10 sig11 sig12 sig13 sig14 sig15 sig16 sig17 sig18 sig19 sig20 sig21 sig22 sig23 sig24 sig25 sig26 sig27 sig28 sig29 sig30 sig31 ibias clk code0 code1 code2 code3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 group0 group1 group2 group3 cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b

* LOGIC BUFFERS
* Kit cells carry no taps, so each buffer needs a tap cell beside it once drawn.
Xbc0 code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__buf_2
Xbc1 code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__buf_2
Xbc2 code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__buf_2
Xbc3 code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__buf_2
Xbs0 sel0 vss vss vdd vdd sel0_b sky130_fd_sc_hd__buf_2
Xbs1 sel1 vss vss vdd vdd sel1_b sky130_fd_sc_hd__buf_2
Xbs2 sel2 vss vss vdd vdd sel2_b sky130_fd_sc_hd__buf_2
Xbs3 sel3 vss vss vdd vdd sel3_b sky130_fd_sc_hd__buf_2
Xbs4 sel4 vss vss vdd vdd sel4_b sky130_fd_sc_hd__buf_2
Xbs5 sel5 vss vss vdd vdd sel5_b sky130_fd_sc_hd__buf_2
Xbs6 sel6 vss vss vdd vdd sel6_b sky130_fd_sc_hd__buf_2
Xbs7 sel7 vss vss vdd vdd sel7_b sky130_fd_sc_hd__buf_2
Xbg0 group0 vss vss vdd vdd group0_b sky130_fd_sc_hd__buf_2
Xbg1 group1 vss vss vdd vdd group1_b sky130_fd_sc_hd__buf_2
Xbg2 group2 vss vss vdd vdd group2_b sky130_fd_sc_hd__buf_2
Xbg3 group3 vss vss vdd vdd group3_b sky130_fd_sc_hd__buf_2

* BLOCKS
Xmux vdd vss sig0 sig1 sig2 sig3 sig4 sig5 sig6 sig7 sig8 sig9 sig10 sig11 sig12 sig13 sig14 sig15 sig16 sig17 sig18 sig19 sig20 sig21 sig22 sig23 sig24 sig25 sig26 sig27 sig28 sig29 sig30 sig31 sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b group0_b group1_b group2_b group3_b sig input_mux
Xchannel vdd vss vcm vrefn sig ibias clk code0_b code1_b code2_b code3_b cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b empac

* WIRE LOADS
* estimated wire loads between blocks
Cwsig sig vss 10f
Cwc0 code0_b vss 10f
Cwc1 code1_b vss 10f
Cwc2 code2_b vss 10f
Cwc3 code3_b vss 10f
Cws0 sel0_b vss 10f
Cws1 sel1_b vss 10f
Cws2 sel2_b vss 10f
Cws3 sel3_b vss 10f
Cws4 sel4_b vss 10f
Cws5 sel5_b vss 10f
Cws6 sel6_b vss 10f
Cws7 sel7_b vss 10f
Cwg0 group0_b vss 10f
Cwg1 group1_b vss 10f
Cwg2 group2_b vss 10f
Cwg3 group3_b vss 10f
.ends empac32
