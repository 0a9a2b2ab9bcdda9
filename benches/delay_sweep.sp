Empac delay sweep: clock to SR output against overdrive beyond the core's own trip point, for the datasheet
.include core.inc
.param vtrip=0 drive=0 over=0.001 cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* INPUT PATTERN
* With drive set, edges at 6.5, 7.5, 8.5 and 9.5 us see 20 mV with no spike, the overdrive with a
* spike, 20 mV with a spike and the overdrive with none, around the trip point vtrip. Each level
* is applied 0.9 us ahead of its edge. With drive at 0, the search sources set vin = inp - inm.
Vth vth_base 0 pwl(0 0 1u 0.9)
Vsig sig_base 0 pwl(0 0 1u {0.9-vtrip+drive*0.02} 6.6u {0.9-vtrip+drive*0.02} 6.601u {0.9-vtrip-drive*over}
+ 7.6u {0.9-vtrip-drive*over} 7.601u {0.9-vtrip-drive*0.02} 8.6u {0.9-vtrip-drive*0.02} 8.601u {0.9-vtrip+drive*over})
Vhalf_th vth_src vth_base dc 0
Vhalf_sig sig_src sig_base dc 0
.save v(spike) v(spike_b) v(clk) v(vdd)

.control
set num_threads=1

* SEARCH
* The trip point with trim at 32 by bisection within one transient, as in the delay bench, but
* fourteen decisions over +-7.5 mV, so the trip point is known to 1 uV against the smallest
* overdrive of 0.1 mV.
let step = 0
while step < 14
  let when = 6.6e-6 + step * 1e-6
  stop when time = $&when
  let step = step + 1
end
tran 10n 20.2u
let low = -0.0075
let high = 0.0075
let step = 0
while step < 14
  let middle = (low + high) / 2
  if v(spike)[length(v(spike)) - 1] gt v(spike_b)[length(v(spike_b)) - 1]
    let high = middle
  else
    let low = middle
  end
  let half = (low + high) / 4
  let minus_half = -half
  alter vhalf_th dc = $&half
  alter vhalf_sig dc = $&minus_half
  let step = step + 1
  resume
end
delete all
if (high gt 0.00749) or (low lt -0.00749)
  echo Error: the trip point lies outside +-7.5 mV
end
let centre = (low + high) / 2
let trip_mv = centre * 1000
set centre_text = "$&centre"
set trip_text = "$&trip_mv"
destroy all

* DELAYS
* sig moves around vth, so the search sources stay at zero and the trip point shifts sig. A
* decision that comes out wrong at a small overdrive is written as nan, not measured.
alterparam vtrip = $centre_text
alterparam drive = 1
echo "overdrive_mv delay_rise_ns delay_fall_ns" > delay_sweep.dat
foreach over_mv 0.1 0.2 0.5 1 2 5 10
  let over = $over_mv / 1000
  set over_text = "$&over"
  alterparam over = $over_text
  reset
  tran 1n 9.9u
  let level = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran spike_on find v(spike) at=7.9u
  meas tran spike_off find v(spike) at=9.85u
  set rise_text = nan
  set fall_text = nan
  if spike_on gt level
    meas tran clk_rise trig v(clk) val=$&level td=7.4u rise=1 targ v(spike) val=$&level td=7.4u rise=1
    let rise_ns = clk_rise * 1e9
    set rise_text = "$&rise_ns"
  else
    echo Error: no spike decision at $over_mv mV overdrive
  end
  if spike_off lt level
    meas tran clk_fall trig v(clk) val=$&level td=9.4u rise=1 targ v(spike) val=$&level td=9.4u fall=1
    let fall_ns = clk_fall * 1e9
    set fall_text = "$&fall_ns"
  else
    echo Error: a spike decision at $over_mv mV overdrive on the quiet side
  end
  echo "$over_mv $rise_text $fall_text" >> delay_sweep.dat
  destroy all
end
let trip_mv = $trip_text
print trip_mv
.endc
.end
