Preamp gain: small-signal differential gain and output common mode, loaded by the trim DAC and the latch
* The gates are driven through 100 Ohm around 0.9 V. The trim DAC sits at code 32 with cal low
* and the latch is held in reset, so the outputs carry the loads they have in the channel.
Vdd vdd 0 {vdd}
Ibias vdd nbias 2u
Vcm cm 0 0.9
Vdiff inp_s cm dc 0 ac 1
Rinp inp_s inp 100
Rinm cm inm 100

* PREAMPLIFIER
Xpreamp vdd 0 nbias inp inm outp outm preamp

* TRIM DAC AT CODE 32
Vlow low_s 0 0
Vhigh high_s 0 {vdd}
Xbcal low_s 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
Xblow low_s 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_2
Xbhigh high_s 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_2
Xdac vdd 0 nbias cal_b trim_low trim_low trim_low trim_low trim_low trim_high outp outm trim_dac

* LATCH IN RESET
Vclk clk 0 0
Xlatch vdd 0 clk outp outm spike spike_b latch
Cspike spike 0 5f
Cspike_b spike_b 0 5f

.include ../spice/preamp.spice
.include ../spice/trim_dac.spice
.include ../spice/latch.spice

.control
op
let outcm_v = (v(outp) + v(outm)) / 2
let tail_v = v(xpreamp.tail)
print outcm_v tail_v
ac lin 1 1k 1k
let diff_gain = mag(v(outp) - v(outm))
print diff_gain
.endc
.end
