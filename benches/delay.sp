Empac delay: clock to SR output at 1 mV beyond the core's own trip point, both polarities
.include core.inc
.param vtrip=0 drive=0 cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* INPUT PATTERN
* With drive set, edges at 6.5, 7.5, 8.5 and 9.5 us see 20 mV with no spike, 1 mV with a spike,
* 20 mV with a spike and 1 mV with none, around the trip point vtrip. Each level is applied
* 0.9 us ahead of its edge. With drive at 0, the search sources set vin = inp - inm.
Vth vth_base 0 pwl(0 0 1u 0.9)
Vsig sig_base 0 pwl(0 0 1u {0.9-vtrip+drive*0.02} 6.6u {0.9-vtrip+drive*0.02} 6.601u {0.9-vtrip-drive*0.001}
+ 7.6u {0.9-vtrip-drive*0.001} 7.601u {0.9-vtrip-drive*0.02} 8.6u {0.9-vtrip-drive*0.02} 8.601u {0.9-vtrip+drive*0.001})
Vhalf_th vth_src vth_base dc 0
Vhalf_sig sig_src sig_base dc 0
.save v(spike) v(spike_b) v(clk) v(vdd)

.control
* SEARCHES
* The trip point with trim at 32, as calibration would leave it, by bisection within one
* transient: one decision at each clock edge from 6.5 us, read 0.1 us after it, when the next
* level is applied. Ten decisions search +-7.5 mV with sig through 2 kOhm; then sig is driven
* through 100 Ohm and six more search 0.5 mV either side, to show how much of the trip point
* the kickback through the source moves.
let step = 0
while step < 16
  let when = 6.6e-6 + step * 1e-6
  stop when time = $&when
  let step = step + 1
end
tran 10n 22.2u
let low = -0.0075
let high = 0.0075
let step = 0
while step < 16
  let middle = (low + high) / 2
  if v(spike)[length(v(spike)) - 1] gt v(spike_b)[length(v(spike_b)) - 1]
    let high = middle
  else
    let low = middle
  end
  if step = 9
    let trip_mv = (low + high) / 2 * 1000
    let centre = (low + high) / 2
    let edge_2k = (high gt 0.00749) or (low lt -0.00749)
    let low = centre - 0.0005
    let high = centre + 0.0005
    alter rsig = 100
  end
  let half = (low + high) / 4
  let minus_half = -half
  alter vhalf_th dc = $&half
  alter vhalf_sig dc = $&minus_half
  let step = step + 1
  resume
end
delete all
let trip_100_mv = (low + high) / 2 * 1000
if edge_2k
  echo Error: the trip point lies outside +-7.5 mV
end
if (high gt centre + 0.00049) or (low lt centre - 0.00049)
  echo Error: the trip point moves by more than 0.5 mV with a 100 Ohm source
end
let source_shift_mv = abs(trip_mv - trip_100_mv)
set centre_text = "$&centre"
set trip_text = "$&trip_mv"
set trip_100_text = "$&trip_100_mv"
set shift_text = "$&source_shift_mv"
destroy all

* DELAYS
* sig moves around vth, so the search sources stay at zero and the trip point shifts sig.
alterparam vtrip = $centre_text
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
let trip_mv = $trip_text
let trip_100_mv = $trip_100_text
let source_shift_mv = $shift_text
print trip_mv trip_100_mv source_shift_mv delay_rise_ns delay_fall_ns delay_ns
.endc
.end
