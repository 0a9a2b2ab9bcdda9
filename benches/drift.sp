Empac drift: calibration at 37 C, then the trip point at code 8 with the code held at 37, 0 and 70 C
* KLU solves these runs faster than the default sparse solver, with every printed figure the same.
.option klu
.include channel.inc
.include drift_stimulus.inc
.param hold=0 f0=0 f1=0 f2=0 f3=0 f4=0 f5=0
.param tstop={tstop_cal + hold*(tstop_held - tstop_cal)}
Xdut vdd 0 vcm vrefn sig ibias clk code0 code1 code2 code3 cal_m trim0_m trim1_m trim2_m trim3_m trim4_m trim5_m spike spike_b empac

* SEARCH SOURCE
* The control script moves this source between decisions, on top of the tap level of Vsig.
Vsearch sig_src sig_base dc 0

* CODE HOLD
* With hold set, the bench drives the code found at 37 C in place of the logic.
Bcal cal_m 0 V=(1-{hold})*v(cal_d)
Btrim0 trim0_m 0 V={hold}*{f0}*{vdd}+(1-{hold})*v(trim0_d)
Btrim1 trim1_m 0 V={hold}*{f1}*{vdd}+(1-{hold})*v(trim1_d)
Btrim2 trim2_m 0 V={hold}*{f2}*{vdd}+(1-{hold})*v(trim2_d)
Btrim3 trim3_m 0 V={hold}*{f3}*{vdd}+(1-{hold})*v(trim3_d)
Btrim4 trim4_m 0 V={hold}*{f4}*{vdd}+(1-{hold})*v(trim4_d)
Btrim5 trim5_m 0 V={hold}*{f5}*{vdd}+(1-{hold})*v(trim5_d)

.save v(vdd) v(spike) v(spike_b) v(sig_src) v(vcm_src) v(cal_m) v(trim0_m) v(trim1_m) v(trim2_m) v(trim3_m) v(trim4_m) v(trim5_m)
* Clock edges and input steps are breakpoints, so the 50 ns ceiling sets only the quiet steps.
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames

* CALIBRATION
option temp=37
run
wrdata driftcal.dat v(cal_m) v(trim0_m) v(trim1_m) v(trim2_m) v(trim3_m) v(trim4_m) v(trim5_m)

* HELD CODE
let level = v(vdd)[length(v(vdd)) - 1] / 2
let f0 = v(trim0_m)[length(v(trim0_m)) - 1] gt level
let f1 = v(trim1_m)[length(v(trim1_m)) - 1] gt level
let f2 = v(trim2_m)[length(v(trim2_m)) - 1] gt level
let f3 = v(trim3_m)[length(v(trim3_m)) - 1] gt level
let f4 = v(trim4_m)[length(v(trim4_m)) - 1] gt level
let f5 = v(trim5_m)[length(v(trim5_m)) - 1] gt level
alterparam hold=1
alterparam f0=$&f0
alterparam f1=$&f1
alterparam f2=$&f2
alterparam f3=$&f3
alterparam f4=$&f4
alterparam f5=$&f5

* SEARCH AT EACH TEMPERATURE
* Each held run starts from power-up and searches the trip point once the bias has settled,
* from the top of the window, then the bottom, then by bisection. Its stops are set after the
* reset, because ngspice ignores a stop earlier than the present time.
foreach temperature 37 0 70
  let celsius = $temperature
  reset
  option temp = $&celsius
  let index = 0
  while index < search_decisions
    let when = search_first + index * 1e-6
    stop when time = $&when
    let index = index + 1
  end
  alter vsearch dc = $&search_window
  run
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
    alter vsearch dc = $&next
    let index = index + 1
    resume
  end
  delete all
  wrdata drift{$temperature}.dat v(spike) v(sig_src) v(vcm_src) v(cal_m) v(trim0_m) v(trim1_m) v(trim2_m) v(trim3_m) v(trim4_m) v(trim5_m)
end
.endc
.end
