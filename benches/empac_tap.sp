Empac macro: the tap at the comparator's inp against vcm - 4k mV at codes 0, 8 and 15, cal low
.param b0=0 b1=0 b2=0 b3=0

* SUPPLY AND REFERENCES
* 100 Ohm sources as in the channel benches. Their drop is part of the error.
Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100
Vrefn vrefn_src 0 0.836
Rrefn vrefn_src vrefn 100

* PINS
* Trim at mid code, cal low, clock low.
Vlow low 0 0
Vhigh high 0 {vdd}
Vsig sig_src 0 0.9
Rsig sig_src sig 2k
Vcode0 code0_src 0 {vdd*b0}
Vcode1 code1_src 0 {vdd*b1}
Vcode2 code2_src 0 {vdd*b2}
Vcode3 code3_src 0 {vdd*b3}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k

Xdut vdd 0 vcm vrefn sig ibias low code0 code1 code2 code3 low low low low low low high spike spike_b empac
.include ../spice/empac.spice

.control
* A code whose operating point fails keeps its tap at -1 V, far outside the row's limit.
let taps = vector(3) * 0 - 1
let codes = vector(3)
let codes[1] = 8
let codes[2] = 15

* CODES
let index = 0
foreach code 0 8 15
  let rest = $code
  foreach name b0 b1 b2 b3
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alterparam $name = $&value
  end
  reset
  op
  let taps[index] = v(xdut.xcore.inp)
  destroy all
  let index = index + 1
end

* FIGURES
let errors = (taps - (0.9 - 4e-3 * codes)) * 1e3
let tap_error_mv = vecmax(abs(errors))
let code0_error_mv = errors[0]
let code8_error_mv = errors[1]
let code15_error_mv = errors[2]
print code0_error_mv code8_error_mv code15_error_mv
print tap_error_mv
rusage time
.endc
.end
