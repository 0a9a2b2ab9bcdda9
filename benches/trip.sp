Empac trip: calibration, then a search for the trip point at codes 0, 8 and 15
* KLU solves these runs faster than the default sparse solver, with every printed figure the same.
.option klu
.include channel.inc
Xdut vdd 0 vcm vrefn sig ibias clk code0 code1 code2 code3 cal_d trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d spike spike_b empac
.include trip_stimulus.inc

* SEARCH SOURCE
* The control script moves this source between decisions, on top of the tap level of Vsig.
Vsearch sig_src sig_base dc 0

.save v(spike) v(spike_b) v(sig_src) v(xdut.xcore.inp) v(vcm_src) v(done_d) v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
* Clock edges and input steps are breakpoints, so the 50 ns ceiling sets only the quiet steps.
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames

* DECISION TIMES
let segment = 0
while segment < search_segments
  let index = 0
  while index < search_decisions
    let when = search_first + (segment * search_stride + index) * 1e-6
    stop when time = $&when
    let index = index + 1
  end
  let segment = segment + 1
end

* SEARCH
* Each trip point is searched from the top of the window, then the bottom, then by bisection.
* A spike decision puts the trip point above the level that gave it.
alter vsearch dc = $&search_window
run
let segment = 0
while segment < search_segments
  let below = -search_window
  let above = search_window
  let index = 0
  while index < search_decisions
    let decision = v(spike)[length(v(spike)) - 1] gt v(spike_b)[length(v(spike_b)) - 1]
    let level = @vsearch[dc]
    if decision
      let below = level
    else
      let above = level
    end
    let next = (below + above) / 2
    if index = 0
      let next = -search_window
    end
    if index = search_decisions - 1
      let next = search_window
    end
    alter vsearch dc = $&next
    let index = index + 1
    resume
  end
  let segment = segment + 1
end

* signoff renames the probe into an extracted macro, so the column gets a name of its own.
let core_inp = v(xdut.xcore.inp)
wrdata trip.dat v(spike) v(sig_src) core_inp v(vcm_src) v(done_d) v(trim0_d) v(trim1_d) v(trim2_d) v(trim3_d) v(trim4_d) v(trim5_d)
.endc
.end
