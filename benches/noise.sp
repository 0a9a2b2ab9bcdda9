Empac noise: input-referred noise of the preamplifier from .noise, an estimate
* The gates are driven through 100 Ohm, so the figure is the amplifier's own noise.
* The latch is held in reset and loads the outputs; the trim DAC sits at code 32.
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Vcm cm 0 0.9
Vdiff inp_s cm dc 0 ac 1
Rinp inp_s inp 100
Rinm cm inm 100

* TRIM AT MID CODE
Vlow low_s 0 0
Vhigh high_s 0 {vdd}
Xbcal low_s 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
Xblow low_s 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_2
Xbhigh high_s 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_2

* AMPLIFIER
Vclk clk 0 0
Xamp vdd 0 ibias inp inm clk cal_b trim_low trim_low trim_low trim_low trim_low trim_high spike spike_b amplifier
.include ../spice/comparator.spice

.noise v(xamp.outp,xamp.outm) Vdiff dec 20 1k 1G

.control
run

* SPECTRUM
* The input-referred density is kept in the run folder for the datasheet's curve.
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

setplot noise2
let noise_estimate_uvrms = inoise_total * 1e6
let output_noise_uvrms = onoise_total * 1e6
print noise_estimate_uvrms output_noise_uvrms
.endc
.end
