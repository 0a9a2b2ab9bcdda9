Empac comparator decision: own trip point by bisection, then decisions 2 mV either side of it
.include core.inc
.param cal=0 b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* INPUTS
* vth stays at 0.9 V and sig moves, so vin = vth - sig as in the trim bench: spike means vin is
* above the trip point.
Vth vth_src 0 pwl(0 0 1u 0.9)
Vsig sig_base 0 pwl(0 0 1u 0.9)
Vstep sig_src sig_base dc 0
.save v(vdd) v(clk) v(spike) v(spike_b)

.control
* DECISIONS
* One decision at each clock edge from 6.5 us, read 0.1 us after it; the next level is applied
* then, 0.9 us ahead of the next edge. Seven bisection steps over +-16 mV leave a bracket of
* 0.25 mV. Because the SR latch holds its output, each measured decision follows one 20 mV on
* the other side, so that it must move an output; the last edge repeats the first of those, so
* a missed decision still shows a crossing, a microsecond late.
let steps = 7
let decisions = steps + 5
let step = 0
while step < decisions - 1
  let when = 6.6e-6 + step * 1e-6
  stop when time = $&when
  let step = step + 1
end
let tstop = 6.6e-6 + (decisions - 1) * 1e-6
tran 10n $&tstop

* BISECTION
let low = -0.016
let high = 0.016
let step = 0
while step < steps
  let middle = (low + high) / 2
  if v(spike)[length(v(spike)) - 1] gt v(spike_b)[length(v(spike_b)) - 1]
    let high = middle
  else
    let low = middle
  end
  if step lt steps - 1
    let vin = (low + high) / 2
  else
    let vin = (low + high) / 2 + 0.02
  end
  let level = -vin
  alter vstep dc = $&level
  let step = step + 1
  resume
end
let trip = (low + high) / 2
if (high gt 0.0159) or (low lt -0.0159)
  echo Error: the trip point lies outside +-16 mV
end

* TESTS
* Edges steps + 1 and steps + 3 are measured: trip - 2 mV after spike, trip + 2 mV after spike_b.
foreach offset -0.002 -0.02 0.002 0.02
  let level = -(trip + $offset)
  alter vstep dc = $&level
  resume
end

* FIGURES
let half = v(vdd)[length(v(vdd)) - 1] / 2
let spike_b_edge = 6.4e-6 + (steps + 1) * 1e-6
let spike_edge = 6.4e-6 + (steps + 3) * 1e-6
meas tran low_delay trig v(clk) val=$&half td=$&spike_b_edge rise=1 targ v(spike_b) val=$&half td=$&spike_b_edge rise=1
meas tran high_delay trig v(clk) val=$&half td=$&spike_edge rise=1 targ v(spike) val=$&half td=$&spike_edge rise=1
let wrong_or_late = 0
if low_delay gt 10e-9
  let wrong_or_late = wrong_or_late + 1
end
if high_delay gt 10e-9
  let wrong_or_late = wrong_or_late + 1
end
let trip_mv = trip * 1000
let decision_delay_ns = high_delay * 1e9
if low_delay gt high_delay
  let decision_delay_ns = low_delay * 1e9
end
print trip_mv wrong_or_late decision_delay_ns
rusage time
.endc
.end
