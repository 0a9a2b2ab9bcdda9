Empac trim_dac: output current steps at codes 0, 31, 32 and 63
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 vout=0.8

* BIAS
* The preamplifier's own diode sets nbias, so the DAC sees the mirror of the channel.
Vdd vdd 0 {vdd}
Ibias vdd nbias 2u
Vcm cm 0 0.9
Xpreamp vdd 0 nbias cm cm level_p level_m preamp

* CODE
* The kit buffers drive the bits, as inside the comparator core.
Vcal cal_s 0 0
Vt0 t0_s 0 {vdd*b0}
Vt1 t1_s 0 {vdd*b1}
Vt2 t2_s 0 {vdd*b2}
Vt3 t3_s 0 {vdd*b3}
Vt4 t4_s 0 {vdd*b4}
Vt5 t5_s 0 {vdd*b5}
Xbcal cal_s 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xbt0 t0_s 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1_s 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2_s 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbt3 t3_s 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbt4 t4_s 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbt5 t5_s 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* DAC
* Both outputs are held at the preamplifier's output level of this corner.
Voutp outp 0 {vout}
Voutm outm 0 {vout}
Xdac vdd 0 nbias cal trim0 trim1 trim2 trim3 trim4 trim5 outp outm trim_dac
.include ../spice/preamp.spice
.include ../spice/trim_dac.spice

.control
let currents = vector(4)
let level = 0

* PREAMPLIFIER OUTPUT LEVEL
op
let level = v(level_p)
alterparam vout = $&level
destroy all

* CODES
let index = 0
foreach code 0 31 32 63
  let rest = $code
  foreach name b0 b1 b2 b3 b4 b5
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alterparam $name = $&value
  end
  reset
  op
  let currents[index] = (i(Voutp) - i(Voutm)) * 1e9
  destroy all
  let index = index + 1
end

* FIGURES
let current0_na = currents[0]
let current31_na = currents[1]
let current32_na = currents[2]
let current63_na = currents[3]
let step_na = current32_na - current31_na
let mean_step_na = (current63_na - current0_na) / 63
let major_carry_error = abs(step_na / mean_step_na - 1)
let output_level_v = level
print current0_na current31_na current32_na current63_na
print step_na mean_step_na major_carry_error output_level_v
.endc
.end
