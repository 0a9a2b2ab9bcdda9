* SUPPLY AND BIAS
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 2u)
Vcm vcm_src 0 pwl(0 0 1u 0.9)
Rcm vcm_src vcm 100

* CLOCK
* The first edge waits 5 us for nbias, which has about 10 pF of mirror gates to charge from 2 uA.
Vclk clk_src 0 pulse(0 {vdd} 6.5u 1n 1n 499n 1u)
Rclk clk_src clk 50

* TRIM AND CAL THROUGH KIT BUFFERS
Vcal cal_s 0 pwl(0 0 1u {vdd*cal})
Vt0 t0_s 0 pwl(0 0 1u {vdd*b0})
Vt1 t1_s 0 pwl(0 0 1u {vdd*b1})
Vt2 t2_s 0 pwl(0 0 1u {vdd*b2})
Vt3 t3_s 0 pwl(0 0 1u {vdd*b3})
Vt4 t4_s 0 pwl(0 0 1u {vdd*b4})
Vt5 t5_s 0 pwl(0 0 1u {vdd*b5})
Xbcal cal_s 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
Xbt0 t0_s 0 0 vdd vdd trim0_b sky130_fd_sc_hd__buf_2
Xbt1 t1_s 0 0 vdd vdd trim1_b sky130_fd_sc_hd__buf_2
Xbt2 t2_s 0 0 vdd vdd trim2_b sky130_fd_sc_hd__buf_2
Xbt3 t3_s 0 0 vdd vdd trim3_b sky130_fd_sc_hd__buf_2
Xbt4 t4_s 0 0 vdd vdd trim4_b sky130_fd_sc_hd__buf_2
Xbt5 t5_s 0 0 vdd vdd trim5_b sky130_fd_sc_hd__buf_2

* CORE
* Both inputs see 2 kOhm, the signal's own source impedance.
Rth vth_src vth 2k
Rsig sig_src sig 2k
Xswitch vdd 0 vcm vth sig cal_b inp inm cal_switch
Xpreamp vdd 0 ibias inp inm outp outm nbias preamp
Xdac vdd 0 nbias cal_b trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b outp outm trim_dac
Xlatch vdd 0 clk outp outm spike spike_b latch
Cspike spike 0 5f
Cspike_b spike_b 0 5f

* estimated wire loads, as in the channel top
Cwinp inp 0 5f
Cwinm inm 0 5f
Cwoutp outp 0 5f
Cwoutm outm 0 5f
Cwnbias nbias 0 10f

.include ../spice/cal_switch.spice
.include ../spice/preamp.spice
.include ../spice/trim_dac.spice
.include ../spice/latch.spice
