Empac threshold_ladder: settled tap at each of the 16 codes against vcm - 4k mV
.param b0=0 b1=0 b2=0 b3=0

* REFERENCES
* 100 Ohm sources as in the channel benches. Their drop is part of the error.
Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 100
Vrefn vrefn_src 0 0.836
Rrefn vrefn_src vrefn 100

* CODE PINS
Vcode0 code0_src 0 {vdd*b0}
Vcode1 code1_src 0 {vdd*b1}
Vcode2 code2_src 0 {vdd*b2}
Vcode3 code3_src 0 {vdd*b3}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k

* LOAD
* The cal switch and the preamplifier's gates, about 0.8 pF.
Cvth vth 0 0.8p

Xladder vdd 0 vcm vrefn code0 code1 code2 code3 vth threshold_ladder
.include ../spice/threshold_ladder.spice

.control
* A code whose operating point fails keeps its tap at -1 V, far outside the row's limit.
let taps = vector(16) * 0 - 1

* CODES
* One operating point a code is the settled tap.
let index = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  foreach name b0 b1 b2 b3
    let value = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alterparam $name = $&value
  end
  reset
  op
  let taps[index] = v(vth)
  destroy all
  let index = index + 1
end

* FIGURES
let ideal = 0.9 - 4e-3 * vector(16)
let errors = (taps - ideal) * 1e3
let magnitudes = abs(errors)
let ladder_tap_error = vecmax(magnitudes)
let worst_code = 0
let index = 0
while index < 16
  if magnitudes[index] = ladder_tap_error
    let worst_code = index
  end
  let index = index + 1
end
let code0_error_mv = errors[0]
let code8_error_mv = errors[8]
let code15_error_mv = errors[15]
print code0_error_mv code8_error_mv code15_error_mv
print ladder_tap_error worst_code
.endc
.end
