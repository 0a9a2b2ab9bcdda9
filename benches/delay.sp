Empac delay: clock to SR output at 1 mV beyond the core's own trip point, both polarities
.include core.inc
.param vin=0 vtrip=0 drive=0 cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* INPUT PATTERN
* With drive set, edges at 6.5, 7.5, 8.5 and 9.5 us see 20 mV with no spike, 1 mV with a spike,
* 20 mV with a spike and 1 mV with none, around the trip point vtrip. Each level is applied
* 0.9 us ahead of its edge. With drive at 0, vin = inp - inm holds for the bisection.
Vth vth_src 0 pwl(0 0 1u {0.9+vin/2})
Vsig sig_src 0 pwl(0 0 1u {0.9-vin/2-vtrip+drive*0.02} 6.6u {0.9-vin/2-vtrip+drive*0.02} 6.601u {0.9-vin/2-vtrip-drive*0.001}
+ 7.6u {0.9-vin/2-vtrip-drive*0.001} 7.601u {0.9-vin/2-vtrip-drive*0.02} 8.6u {0.9-vin/2-vtrip-drive*0.02} 8.601u {0.9-vin/2-vtrip+drive*0.001})
.save v(spike) v(spike_b) v(clk) v(vdd)

.control
* BISECTION
* The trip point with trim at 32, as calibration would leave it; vin = inp - inm in volts.
let low = -0.06
let high = 0.06
repeat 13
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 2n 8.9u
  meas tran spike_level find v(spike) at=8.9u
  meas tran spike_b_level find v(spike_b) at=8.9u
  if spike_level gt spike_b_level
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let trip_mv = (low + high) / 2 * 1000
if (high gt 0.0599) or (low lt -0.0599)
  echo Error: the trip point lies outside +-60 mV
end

* DELAYS
* sig moves around vth, so vin stays at 0 and the trip point shifts sig.
let vtrip = (low + high) / 2
alterparam vin = 0
alterparam vtrip = $&vtrip
alterparam drive = 1
reset
tran 0.1n 9.9u
let level = v(vdd)[length(v(vdd)) - 1] / 2
meas tran clk_rise trig v(clk) val=$&level td=7.4u rise=1 targ v(spike) val=$&level td=7.4u rise=1
meas tran clk_fall trig v(clk) val=$&level td=9.4u rise=1 targ v(spike) val=$&level td=9.4u fall=1
let delay_rise_ns = clk_rise * 1e9
let delay_fall_ns = clk_fall * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
print trip_mv delay_rise_ns delay_fall_ns delay_ns
.endc
.end
