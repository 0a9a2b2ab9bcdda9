Design notes
============

These notes keep each failure met while building the channel, with its cause and fix, and the figures that later work depends on.

Simulation cost
---------------

We timed the whole-channel transients with ``signoff sim`` on this machine, one ngspice thread a run. The figures are user CPU seconds of the whole run, which include about 3 s of model loading, divided by the clock cycles simulated, so they are slight overestimates.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Cycles
     - CPU s
     - CPU s a cycle
   * - classify (whole channel with the logic)
     - tt
     - 119
     - 81.4
     - 0.68
   * - classify
     - ss_cold
     - 119
     - 73.0
     - 0.61
   * - classify
     - ff_hot
     - 119
     - 75.6
     - 0.64
   * - trip, 24 mismatch runs at all three corners
     - all
     - 151 each
     - 2137 in all
     - 0.59

All were run with ``reltol=1e-4`` (see below), which doubled the cost: classify at tt took 43.4 s at the default reltol. A trip run of 151 cycles takes about 1.8 minutes, and the 24 trip runs took 6 minutes of wall time on 8 cores.

The plan allows 1.5 s a cycle at ss_cold, and we use 0.61 s. The whole ``signoff run`` in CI took 9.4 minutes for the rows on 8 cores and 2.6 minutes for the planted fault, which reruns the trim bench at every corner. Each bench's ``minutes`` in ``signoff/empac.toml`` is about five times its measured CPU time: classify 1.4 minutes, trip 1.8, drift 3.5 (three transients of 85 cycles), trim 2.7 (52 short transients), delay 1.6 and noise a few seconds.

Failures and fixes
------------------

Simulator tolerance
   The first trim bench found the trip point at code 31 below the one at code 32, the wrong way round, and the delay bench found the comparator still deciding spike 1 mV below its own trip point. At the default ``reltol`` of 1e-3 the latch decisions near a few millivolts were set by the simulator's error on nodes near 1 V, and moved with the time step; at ff and 0 C they were wrong within +-2.25 mV. With ``reltol=1e-4`` (and 1e-5, which gave the same) the trip points are clean and the 31 to 32 step has the right sign. The option is set for every run in ``signoff/empac.toml``.

Bias start-up
   The nbias node carries the gates of the bias diode, the tail and the DAC sources (about 2,500 um2), charged from the 2 uA bench current. The first core benches clocked 0.5 us after a 1 us supply ramp, before nbias had settled. The core benches now wait 5 us after the ramp before the first edge, and the channel benches release reset at 10.25 us, 5 us after the supply is up. With the final sizes nbias settles to 1 mV 1.2 us after the ramp.

Relational operators in ngspice control scripts
   The drift bench held the wrong trim code at 0 and 70 C. In a ``let`` line ngspice reads ``>`` as output redirection, so ``let f0 = x > level`` wrote a file and left ``f0`` at the level. The benches use ``gt`` and ``lt``.

One parameter per alterparam
   ``alterparam b0=1 b1=1 ...`` sets only the first parameter and ignores the rest without a message, so the trim bench first ran every code at one setting. Each parameter now has its own ``alterparam`` line.

Differential vectors in meas
   ``meas tran ... find v(spike,spike_b)`` fails with "no such vector". The benches measure both outputs and compare them.

Vectors lost with their plot
   The trim bench lost its operating-point figures because ``meas`` results live in the transient plot, which the bisection destroys after each step. Vectors that must survive are made with ``let`` before the first transient, and are updated in place.

Delay pattern leaking into the bisection
   The first delay deck applied its 20 mV and 1 mV pattern during the trip-point bisection too, so the bisection searched a moving input. The pattern is now scaled by a parameter that is zero during the bisection.

d_cosim build
   ``ngspice vlnggen --top-module ...`` failed because ngspice took the option as its own; the Makefile calls ``ngspice -- vlnggen``. vlnggen exits with status 0 when Verilator or the compiler fails, so the Makefile checks that the library exists. Verilator's two-state model saw no edge on a reset that is already low at time zero, and held cal and trim at 0 until the first falling clock edge; the library is built with ``--x-initial-edge``.

Latch hysteresis
   With the NAND SR latch driven straight from the StrongARM outputs, every 2 mV decision at tt after a decision of the other sign was wrong, because the NAND gates load the StrongARM by an amount that depends on the stored state. Reordering the NAND stacks left 0.35 mV; two inverters a side between the StrongARM and the NANDs bring it below 0.01 mV, the grid of the check.

Latch power-up state
   The symmetric SR latch powered up in a state chosen by the simulator when the clock was idle. A weak pull-up on the reset-side driver (0.42/0.5) releases reset_b last during the ramp, so the latch comes up with spike low at every corner and in 16 mismatch samples.

Latch reset kick
   The first latch kicked the inputs by 333 mV of common mode at the reset edge at tt, because node_a and node_b precharged through 1/0.15 devices. Narrow, longer precharge devices (0.42/0.3) bring it to 178 mV.

Latch offset estimate
   The first sizing of the cross-coupled nfets missed the kit's geometry factor on nfet_01v8 mismatch (1.34 at 1.5/0.3), so they were enlarged to 2/0.4. The latch input sigma is now 3.3 mV at tt, 1.85 mV referred to the comparator input.

Major-carry step
   With equal steering switches the MSB source sat 120 mV below bit 0's, and DIBL cut the 31 to 32 step to 0.93 units at tt. The switch width now scales with the bit weight (0.42 um a unit), which gives 1.000 units at tt.

Trim steps over corners
   The kit scales its ss and ff threshold shift with the total width of an instance, so small bits drift against the MSB over corners. With a unit of w=1.5 l=12 the 31 to 32 step was 0.63 mV at ff_hot, below the 0.72 mV aim. A larger unit (w=2 l=16) gives 0.881 to 1.133 units over corners. The rest is accepted as an effect of the model.

Model bins
   A single wide device (w=48, nf=1) fell in another model bin and gave 29% more current per um than the unit, and a w=0.75 half unit gave 0.43 to 0.48 units. Every bit is now 2^j fingers of the unit width, and the half unit is two units in series (0.47 to 0.49 units over corners).

LSB window
   While sizing, the LSB reached 0.906 mV and then 0.96 mV at ff_hot after the tail was retuned. A bias diode of 14.5 units (unit current 2 uA / 14.5) and a retuned tail width (71 um) put it back inside the window in the DC sweeps. The tail still follows nbias with corner (28.5, 30 and 31 uA).

Trim mismatch
   A second review of the plan showed that at 6% sigma a unit, the 31 to 32 step would leave up to 1.75 mV at 3 sigma. The unit was sized from that case. Runs at tt_mm with seeds 1 to 30 and many instances a run gave 1.01% sigma for one unit (480 draws), 0.16% for the MSB source, and 0.075 units for the major-carry step of whole DACs (300 draws), so 3 sigma is 0.22 units, 0.18 mV at tt. The model's own draws of the steps are not built yet.

Open margins
   These rows are met on the schematic with little margin, and are recorded so that the layout does not spend it.

   * trim_range is 20.53 mV at ss_cold against its 20 mV limit. The DC sweeps of the preamplifier and DAC alone gave +-23.9 mV there, with the input common mode at 0.84 V, while the transient trip points of the trim bench, with the latch, the cal switch and an input common mode of 0.9 V, give 20.5 mV. Which of these differences costs the 3.4 mV has not been isolated yet. The plan's aim of +-22 mV at ss_cold is missed. The mean LSB from code 0 to 63 is 0.66 mV at ss_cold in the transient, below the 0.72 mV aim, while the 31 to 32 step is 0.82 mV.
   * noise_estimate is 445 uVrms at ff_hot against 500. The pair alone gives about 356 uV, so the plan's 400 uV budget cannot be met with a 30 uA tail.

Layout and extraction
---------------------

Dummies kept by LVS
   The first preamplifier layout put its dummy fingers on the row's own diffusion, with source and drain on the tail (nfet) or an output (pfet) and the gate on a rail. Netgen drops a dummy only when all its terminals sit on one net, so these stayed in the extracted netlist and LVS failed. Each dummy now has its own diffusion, 0.3 um from the row, with one met1 plate tying every terminal to the rail.

Implant and npc spacing
   Tap strips ending 0.3 um from a ring or a well side, and dummies beside a row, left nsdm and psdm gaps of 0.05 um against the 0.38 um rule; facing gate bars 1.30 um apart left their npc 0.26 um apart against 0.27 um. The scripts draw one implant box over each device row, bridge implants between close taps, and keep facing gate bars 1.34 um apart.

Clock beside latch_a
   The first latch layout passed DRC and LVS, but its extracted netlist decided the wrong way at +20 mV at tt and ff_hot. The clock track ran 11 um beside latch_a (1.48 fF against 0.38 fF to latch_b), and set_b coupled 1.35 fF to latch_b against 0.23 fF to latch_a. The clock now runs above the pfets and drops on met3 to the gates at mirrored places, with a dummy end so that its track is symmetric, and latch_a and latch_b each sit between two nets of the same kind. The extracted latch_a and latch_b now differ by 18 aF (0.2%), which leaves a latch trip point of +0.13 to +0.45 mV at outp and outm, about 0.1 to 0.2 mV at the comparator input, before calibration.

Latch wiring load
   Extraction gives latch_a 9.0 fF against the 2 fF estimated, node_a 5.2 fF against 1 fF and outp 2.8 fF against 1 fF, 87.5 fF of wiring in all. The latch's own delay bench roughly doubles from the schematic (0.76 ns at tt) to the extracted cell (1.39 ns), and the channel's delay at ss_cold and 0 C goes from 1.52 ns to 2.46 ns.

Bench and run failures
----------------------

Step ceiling
   The transient's step ceiling was expected to set the cost of the whole-channel runs. Classify at tt cost the same with ``.tran 20n`` and ``.tran 50n`` as with ``5n`` (204 and 196 s of user CPU on a loaded machine, the 5 ns run cut by its time-out at 141 s), with the same figures. The time points cluster at the clock edges (81 in the 2 ns after a rising edge, 65 around the falling edge, about 30 in the rest of the cycle at reltol 1e-4), so the cost follows the number of decisions, not the step ceiling. The trip and drift benches were cut in decisions instead (below).

Searches in one transient
   The trip bench's 0.2 mV staircase spent 31 decisions a code. It now searches each trip point inside one transient: ngspice stops after each decision (``stop when time``), the script reads the SR outputs, moves a DC source in series with the signal (``alter``) and resumes. The first two decisions test the two ends of a +-2.4 mV window about the tap and six more bisect it, so eight decisions give a bracket of 0.075 mV where 23 staircase steps gave 0.2 mV. A trip point outside the window never crosses and voids the run.

Control language traps
   ``option temp=$temp`` inside ``foreach`` fails with "bad type"; the value must pass through a vector (``let celsius = $temperature``, then ``option temp = $&celsius``). ngspice ignores a ``stop`` earlier than the present time, so the drift bench sets its stops after each ``reset`` and deletes them after each search. Vectors made in one run's plot are gone once the next run starts. ``meas ... at=`` the last time point of a transient fails as out of interval, so decisions are read 50 ns before the end.

Wall-clock time-outs under load
   With three layout workers, a CI run and these benches sharing eight cores, delay, classify and drift runs passed their ``minutes`` and were stopped, and the landed tree's own CI run lost eight trip runs the same way. A bench's minutes are wall-clock time, so they are set with room for a loaded machine.

Logic library rebuilt under running benches
   ``make cosim`` empties ``build/cosim`` before it builds, so whole-channel runs that had started before it failed to load the d_cosim library. Build first, then run.

Trim range and steps over corners
---------------------------------

Range lost between DC and transient
   The block DC sweeps nulled +-22.6 mV at ss_cold and 24.5 mV at sf_cold, while the transient trim bench found 19.7 and 19.6 mV on the same netlist. Each bit's source node, unit drains and wiring, hung on whichever output the code selected, so the latch's common-mode kick at each decision became a differential error that grew with the code. At sf_cold, code 0 and 22 mV in, the preamplifier outputs were 5.8 mV apart before the edge, as in DC, and the latch still decided spike; 100 fF more on outm flipped it. An lvt cascode on each bit (0.42 um a unit, l=0.15), biased from one DAC unit into an lvt pfet diode, now keeps the source nodes off the outputs. DC and transient ranges are 27.2 and 25.0 mV at ss_cold, 29.7 and 26.4 mV at sf_cold, and 33.9 and 33.7 mV at ff_hot.

Unit current against the corner
   The w=29 bias diode shifted its threshold less than the w=2 units over corners, so the DAC gave 8.35 uA at ss_cold against 9.0 uA at ff_hot. The diode is now twelve unit instances, and the DAC gives 10.3 to 10.6 uA at every corner. The tail was narrowed to 57.6 um to stay at 30 uA (29.95 to 30.13 uA over the locked corners, 27.5 uA at sf and 0 C).

Switch gates kicked by the latch
   At sf_hot, code 31 and 0.6 mV in, the outputs were 0.79 mV apart before the edge, and the latch decided no spike. The minimum complement inverters let the latch's kick bounce the steering switch gates. Inverters as strong as the kit buffers on the true side (nf=2, n 1.68 um and p 3.36 um) fixed that case and brought the 31 to 32 step at sf_cold from 1.43 to 1.26 mean steps.

Major carry at sf, open
   At sf_hot the 31 to 32 step is still 1.61 mean steps on the schematic and 1.73 with the drawn DAC, and 1.77 at sf_cold with the drawn DAC, against the plan's 1 +- 0.3; every other locked and crossed corner lies between 0.95 and 1.12 (schematic). The trip point at code 31 sits 0.28 mV above its DC null and the one at code 32 0.22 mV below its own, a dead zone at the carry that reltol=1e-5 leaves unchanged and minimum switches do not clear. The DAC's own step with its outputs held is exact (major_carry_error under 1e-5 LSB at the three locked corners). The cause is not isolated; the row stays open in ``signoff/pending``.

Attempts on the trim range (schematic trim bench, range, 31 to 32 step and mean step in mV):

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - sf_cold
   * - Landed tree
     - 20.53
     - 18.7
   * - Bits from separate unit instances
     - 19.67 / 0.615 / 0.628
     - 19.58 / 1.128 / 0.622
   * - Bias diode of twelve units, tail retuned
     - 24.35 / 0.776 / 0.778
     - 24.72 / 1.304 / 0.786
   * - Cascode on each bit
     - 25.01 / 0.894 / 0.799
     - 26.40 / 1.201 / 0.841
   * - Stronger complement inverters
     - not rerun
     - 26.17 / 1.055 / 0.838

The mean step now spans 0.80 mV (cold) to 1.08 mV (ff_hot), the ratio of the thermal voltages, so the plan's window of 0.72 to 0.91 mV is missed at tt and at the hot corners. Half a step stays at or under 0.54 mV.
