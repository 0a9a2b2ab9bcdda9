Empac trim sweep: trip point of the core before calibration at a spread of trim codes, for the datasheet
.include core.inc
.param cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* A sweep_code of 0 to 63 searches that code alone, as the offset spread over mismatch samples does.
.param sweep_code=-1
.csparam sweep_code={sweep_code}

* SEARCH SOURCES
* vin = inp - inm is split between the inputs, so their common mode stays at 0.9 V.
Vth vth_base 0 pwl(0 0 1u 0.9)
Vsig sig_base 0 pwl(0 0 1u 0.9)
Vhalf_th vth_src vth_base dc 0
Vhalf_sig sig_src sig_base dc 0
.save v(spike) v(spike_b)

.control
set num_threads=1
echo "code trip_mv" > trim_sweep.dat
set codes = ( 0 3 6 9 12 15 18 21 24 27 30 31 32 33 36 39 42 45 48 51 54 57 60 63 )
if sweep_code ge 0
  let only = sweep_code
  set codes = ( $&only )
end
foreach code $codes

  * TRIM BITS OF THIS CODE
  let value = $code
  let bit0 = value - 2 * floor(value / 2)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit3 = floor(value / 8) - 2 * floor(value / 16)
  let bit4 = floor(value / 16) - 2 * floor(value / 32)
  let bit5 = floor(value / 32)
  set bit0_text = "$&bit0"
  set bit1_text = "$&bit1"
  set bit2_text = "$&bit2"
  set bit3_text = "$&bit3"
  set bit4_text = "$&bit4"
  set bit5_text = "$&bit5"
  alterparam b0=$bit0_text
  alterparam b1=$bit1_text
  alterparam b2=$bit2_text
  alterparam b3=$bit3_text
  alterparam b4=$bit4_text
  alterparam b5=$bit5_text

  * BISECTION
  * The search of the trim bench: one decision at each clock edge from 6.5 us, read 0.1 us after
  * it, thirteen steps over +-60 mV. A spike decision puts the trip point below vin.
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

  * RESULT OF THIS CODE
  let trip_now = (low + high) / 2 * 1000
  if (high gt 0.0599) or (low lt -0.0599)
    echo Error: the trip point at trim $code lies outside +-60 mV
  end
  echo "$code $&trip_now" >> trim_sweep.dat
  set trip_text = "$&trip_now"
  if $code = 0
    set trip0_text = "$trip_text"
  end
  if $code = 31
    set trip31_text = "$trip_text"
  end
  if $code = 32
    set trip32_text = "$trip_text"
  end
  if $code = 63
    set trip63_text = "$trip_text"
  end
  destroy all
end

* FIGURES
* The codes of the trim bench that were searched, printed so that the sweep can be checked against it.
if $?trip0_text
  let trip0 = $trip0_text
  print trip0
end
if $?trip31_text
  let trip31 = $trip31_text
  print trip31
end
if $?trip32_text
  let trip32 = $trip32_text
  print trip32
end
if $?trip63_text
  let trip63 = $trip63_text
  print trip63
end
.endc
.end
