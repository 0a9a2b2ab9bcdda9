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
* Each step reads the decision of the first clock edge.
let low = -0.0075
let high = 0.0075
repeat 10
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 2n 6.95u
  meas tran spike_level find v(spike) at=6.9u
  meas tran spike_b_level find v(spike_b) at=6.9u
  if spike_level gt spike_b_level
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let trip_mv = (low + high) / 2 * 1000
if (high gt 0.00749) or (low lt -0.00749)
  echo Error: the trip point lies outside +-7.5 mV
end

* SOURCE IMPEDANCE
* The same search with sig driven through 100 Ohm shows how much of the trip point the kickback
* through the 2 kOhm source moves.
let centre = (low + high) / 2
let low = centre - 0.0005
let high = centre + 0.0005
alterparam rsig = 100
repeat 6
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 2n 6.95u
  meas tran spike_level find v(spike) at=6.9u
  meas tran spike_b_level find v(spike_b) at=6.9u
  if spike_level gt spike_b_level
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let trip_100_mv = (low + high) / 2 * 1000
if (high gt centre + 0.00049) or (low lt centre - 0.00049)
  echo Error: the trip point moves by more than 0.5 mV with a 100 Ohm source
end
let source_shift_mv = abs(trip_mv - trip_100_mv)
alterparam rsig = 2000

* DELAYS
* sig moves around vth, so vin stays at 0 and the trip point shifts sig.
alterparam vin = 0
alterparam vtrip = $&centre
alterparam drive = 1
reset
tran 1n 9.9u
let level = v(vdd)[length(v(vdd)) - 1] / 2
meas tran clk_rise trig v(clk) val=$&level td=7.4u rise=1 targ v(spike) val=$&level td=7.4u rise=1
meas tran clk_fall trig v(clk) val=$&level td=9.4u rise=1 targ v(spike) val=$&level td=9.4u fall=1
let delay_rise_ns = clk_rise * 1e9
let delay_fall_ns = clk_fall * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
print trip_mv trip_100_mv source_shift_mv delay_rise_ns delay_fall_ns delay_ns
.endc
.end
