Empac trim: trip point of the core at trim codes 0, 31, 32 and 63, each searched within one transient
.include core.inc
.param cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SEARCH SOURCES
* vin = inp - inm is split between the inputs, so their common mode stays at 0.9 V.
Vth vth_base 0 pwl(0 0 1u 0.9)
Vsig sig_base 0 pwl(0 0 1u 0.9)
Vhalf_th vth_src vth_base dc 0
Vhalf_sig sig_src sig_base dc 0
.save v(spike) v(spike_b) v(xcore.xamp.outp) v(xcore.xamp.outm) v(xcore.xamp.xpreamp.tail)

.control
let trips = vector(4)
let index = 0
foreach code 0 31 32 63
  if $code = 0
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
    alterparam b5=0
  end
  if $code = 31
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=0
  end
  if $code = 32
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
    alterparam b5=1
  end
  if $code = 63
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
  end

  * BISECTION
  * One decision at each clock edge from 6.5 us, read 0.1 us after it; the next level is applied
  * then, 0.9 us ahead of the next edge. A spike decision puts the trip point below vin.
  reset
  let step = 0
  while step < 13
    let when = 6.6e-6 + step * 1e-6
    stop when time = $&when
    let step = step + 1
  end
  alter vhalf_th dc = 0
  alter vhalf_sig dc = 0
  tran 10n 19.2u
  let low = -0.06
  let high = 0.06
  let step = 0
  while step < 13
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

  * FIGURES OF THIS CODE
  * Values pass to the next code through text variables, because each run's vectors go with its plot.
  let trip_now = (low + high) / 2 * 1000
  set trip_text = "$&trip_now"
  if (high gt 0.0599) or (low lt -0.0599)
    echo Error: the trip point at trim $code lies outside +-60 mV
  end
  if $code = 32
    meas tran outp_level find v(xcore.xamp.outp) at=6.45u
    meas tran outm_level find v(xcore.xamp.outm) at=6.45u
    meas tran tail_level find v(xcore.xamp.xpreamp.tail) at=6.45u
    let outcm_now = (outp_level + outm_level) / 2
    set outcm_text = "$&outcm_now"
    set tail_text = "$&tail_level"
  end
  destroy all
  let trips[index] = $trip_text
  let index = index + 1
end
let outcm_v = $outcm_text
let tail_vds_v = $tail_text

* FIGURES
let trip0 = trips[0]
let trip31 = trips[1]
let trip32 = trips[2]
let trip63 = trips[3]
let trim_range_mv = trip0
if -trip63 lt trip0
  let trim_range_mv = -trip63
end
let lsb_mv = trip31 - trip32
let lsb_mean_mv = (trip0 - trip63) / 63
let offset_before_cal_mv = abs(trip31 + 0.25 * (trip32 - trip31))
print trip0 trip31 trip32 trip63
print trim_range_mv lsb_mv lsb_mean_mv offset_before_cal_mv outcm_v tail_vds_v
.endc
.end
