* SUPPLY AND BIAS
Vdd vdd 0 pwl(0 0 1u {vdd})
Ibias vdd ibias pwl(0 0 1u 2u)
Vcm vcm_src 0 pwl(0 0 1u 0.9)
Rcm vcm_src vcm 100

* CLOCK
* The first edge waits 5 us for nbias, which has about 10 pF of mirror gates to charge from 2 uA.
Vclk clk_src 0 pulse(0 {vdd} 6.5u 1n 1n 499n 1u)
Rclk clk_src clk 50

* TRIM AND CAL
* The kit buffers inside the core drive the blocks, as in the channel.
Vcal cal_s 0 pwl(0 0 1u {vdd*cal})
Vt0 t0_s 0 pwl(0 0 1u {vdd*b0})
Vt1 t1_s 0 pwl(0 0 1u {vdd*b1})
Vt2 t2_s 0 pwl(0 0 1u {vdd*b2})
Vt3 t3_s 0 pwl(0 0 1u {vdd*b3})
Vt4 t4_s 0 pwl(0 0 1u {vdd*b4})
Vt5 t5_s 0 pwl(0 0 1u {vdd*b5})

* CORE
* Both inputs see 2 kOhm, the signal's own source impedance; rsig is lowered only to show its effect.
.param rsig=2k
Rth vth_src vth 2k
Rsig sig_src sig {rsig}
Xcore vdd 0 vcm vth sig ibias clk cal_s t0_s t1_s t2_s t3_s t4_s t5_s spike spike_b comparator
Cspike spike 0 5f
Cspike_b spike_b 0 5f
Cwvth vth 0 5f
.include ../spice/comparator.spice
