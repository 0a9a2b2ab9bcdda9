Empac trim: trip point of the core by bisection at trim codes 0, 31, 32 and 63
.include core.inc
.param vin=0 cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vth vth_src 0 pwl(0 0 1u {0.9+vin/2})
Vsig sig_src 0 pwl(0 0 1u {0.9-vin/2})
.save v(spike) v(spike_b) v(xcore.xamp.outp) v(xcore.xamp.outm) v(xcore.xamp.xpreamp.tail)

.control
let trips = vector(4)
let outcm_v = 0
let tail_vds_v = 0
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
  * vin = inp - inm in volts; a spike decision means the trip point lies below vin.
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
    if $code = 32
      meas tran outp_level find v(xcore.xamp.outp) at=8.45u
      meas tran outm_level find v(xcore.xamp.outm) at=8.45u
      meas tran tail_level find v(xcore.xamp.xpreamp.tail) at=8.45u
      let outcm_v = (outp_level + outm_level) / 2
      let tail_vds_v = tail_level
    end
    destroy all
  end
  let trips[index] = (low + high) / 2 * 1000
  if (high gt 0.0599) or (low lt -0.0599)
    echo Error: the trip point at trim $code lies outside +-60 mV
  end
  let index = index + 1
end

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
