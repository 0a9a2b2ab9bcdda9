Empac latch delay: clock edge to SR output with 2 mV at outp and outm, both polarities
.include ../spice/latch.spice
.param small=2m large=20m

* SUPPLY
Vdd vdd 0 pwl(0 0 1u {vdd})

* PREAMPLIFIER OUTPUTS
* Each output is a diode-connected lvt pfet of the preamplifier's load size carrying half of its
* 30 uA tail and half of the 9 uA trim current, so the latch sees the preamplifier's source
* impedance and output level at every corner. The difference is applied by offsetting the two
* pfet sources, which moves outp - outm by exactly that amount at DC. 2 mV is about what the
* preamplifier gives at 1 mV of overdrive. Edges at 2.5, 3.5, 4.5 and 5.5 us see -20, +2, +20
* and -2 mV, each applied 0.4 us ahead of its edge, so spike rises at 3.5 us and falls at 5.5 us.
Vsplit_p supply_p vdd pwl(0 {-large/2} 3.1u {-large/2} 3.101u {small/2} 4.1u {small/2} 4.101u {large/2}
+ 5.1u {large/2} 5.101u {-small/2})
Vsplit_m supply_m vdd pwl(0 {large/2} 3.1u {large/2} 3.101u {-small/2} 4.1u {-small/2} 4.101u {-large/2}
+ 5.1u {-large/2} 5.101u {small/2})
XMload_p outp outp supply_p supply_p sky130_fd_pr__pfet_01v8_lvt w=17 l=2 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16
XMload_m outm outm supply_m supply_m sky130_fd_pr__pfet_01v8_lvt w=17 l=2 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16
Ipair_p outp 0 pwl(0 0 1u 0 2u 19.5u)
Ipair_m outm 0 pwl(0 0 1u 0 2u 19.5u)
Cwoutp outp 0 5f $ estimated wire load, as in the core
Cwoutm outm 0 5f $ estimated wire load, as in the core

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 2.5u 1n 1n 499n 1u)
Rclk clk_src clk 50

* LATCH
Xlatch vdd 0 clk outp outm spike spike_b latch
Cspike spike 0 5f
Cspike_b spike_b 0 5f
.save v(vdd) v(clk) v(outp) v(outm) v(spike) v(spike_b)

.control
tran 0.1n 5.6u
let level = v(vdd)[length(v(vdd)) - 1] / 2
meas tran outp_level find v(outp) at=3.45u
meas tran outm_level find v(outm) at=3.45u
meas tran clk_rise trig v(clk) val=$&level td=3.4u rise=1 targ v(spike) val=$&level td=3.4u rise=1
meas tran clk_fall trig v(clk) val=$&level td=5.4u rise=1 targ v(spike) val=$&level td=5.4u fall=1
let output_level_v = (outp_level + outm_level) / 2
let input_difference_mv = (outp_level - outm_level) * 1000
let delay_rise_ns = clk_rise * 1e9
let delay_fall_ns = clk_fall * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
print output_level_v input_difference_mv delay_rise_ns delay_fall_ns delay_ns
.endc
.end
