Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and were given only the specification and the plan. Each finding below has a failing case worked by hand, the fix that the plan now contains, and the test or run that covers it. Every test and run named there exists in this tree and runs in CI unless it is named as a make target.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A model trim term ``- t(c)`` with ``t(0) = 0`` sends a +5 mV offset to code 63, 45 mV from the tap; with the sign flipped and the origin kept, every positive draw ends at code 0.
     - high
     - The model sums ``s_j (b_j - 1/2)`` with measured steps ``s_j > 0`` towards a spike, centred like the steering DAC.
     - logic_bench cases at +-10 and +-30 mV (codes 21, 42, 0 and 63 for the tt steps), model tests at +-10 and +-30 mV against an independent search (``tests/test_model.py`` with the review's 0.8 mV unit, codes 19 and 44, and ``tests/test_model_bench.py``), trip_error_model, and on transistors the trim bench (trip(0) above zero, trip(63) below it).
   * - DR2
     - One trim code (0.72 to 0.91 mV) is more than the 0.5 mV agreement limit, so an offset 0.1 mV off or noise on the last vote puts the model one code away in 25 to 50% of corners.
     - high
     - The agreement case runs noise-free, with the transistor channel's own offset before calibration and bit steps bisected to 0.02 mV; both final codes are printed.
     - model_agreement at every corner, with both final codes printed, and a model test 0.1 mV either side of the boundary between codes 31 and 32 (codes 32 and 31, residuals within half a step).
   * - DR3
     - With the ideal tap in the model all 16 codes give one number, and noise on the staircase gives early crossings beyond 2 mV.
     - high
     - The model trip point is the noise-free 50% point, with a per-code tap term and the common-mode shift from calibration to code k.
     - trip_error_model over 16 codes, a model test with 1.5 mV planted at code 5 that moves trip_error at code 5 alone, the model's errors at codes 0, 8 and 15 printed by the model bench, and the trip bench's measured tap and trip point at the same codes.
   * - DR4
     - The search leaves the comparator 0 to 1 LSB away from a spike, always the same sign, up to 0.91 mV at ff_hot.
     - medium
     - A half-unit source in trim_dac, steered by cal, centres the residual within +-LSB/2. Errors are printed as magnitudes.
     - offset_after_cal and trip_error over 8 mismatch samples at every corner (trip bench).
   * - DR5
     - The string current through the 100 Ohm reference sources moves codes 0 and 15 by about 0.2 mV; minimum-width segments add 0.19 mV of tap sigma.
     - low
     - Segments of about 5 kOhm at w = 1.41 um (0.8 uA, drop under 0.1 mV).
     - trip bench at codes 0 and 15 (tap_code0_mv, tap_code15_mv), and the drop in the model's tap term with a model test of its sign at codes 0 and 15.
   * - DR6
     - Kind models runs no DRC, LVS or extraction, so a broken latch layout would pass CI.
     - high
     - Each drawn block gets a configuration of kind analog and its layout key in ``signoff/empac.toml``.
     - ``signoff/preamp.toml``, ``signoff/latch.toml`` and ``signoff/trim_dac.toml`` run DRC, LVS and extraction of each drawn block with one row on it, and the preamp's planted layout fault is caught by its LVS.
   * - DR7
     - In use inm sees 2 kOhm and inp up to 50 kOhm, so the latch's kick decays differently on the two sides, worth 0.3 to 0.5 mV of uncalibrated offset at ss_cold.
     - medium
     - A 0.5 pF MIM capacitor on each comparator input after the cal switch.
     - trip_error and offset_after_cal at ss_cold, and source_shift_mv, the trip shift between 2 kOhm and 100 Ohm sig sources, printed by the delay bench at every corner and temperature.
   * - DR8
     - 10 uA a side is above the weak-inversion limit at ff_hot, so white noise alone is 443 uV over 1 GHz before flicker and source effects.
     - high
     - Tail 30 uA, a pair of at least 20 um2 a side, a budget with flicker at ff_hot, and a noise bench that drives the gates through 100 Ohm.
     - noise_estimate at every corner, power at tt.
   * - DR9
     - pfet_01v8 diode loads leave 0.35 to 0.55 V at the preamplifier outputs at ss_cold, with the pair in triode and the latch inputs below threshold.
     - high
     - pfet_01v8_lvt loads and an nfet_01v8_lvt latch input pair.
     - the trim bench prints the output common mode and the tail VDS at every corner; delay at ss_cold at 0 and 70 C; trim_range and classify at ss_cold.
   * - DR10
     - The locked rows cost about 132 CPU-minutes, and a fault aimed at trip_error would rerun 24 trip runs on a quarter of the cores.
     - high
     - Faults aim at short benches, the trim bench bisects, the trip staircase covers +-3 mV at 0.2 mV, and the first channel deck measures CPU time per cycle.
     - four planted faults. The preamp's layout slip and the trim DAC's schematic slip are caught by LVS, the logic's majority slip by the logic bench (seconds of CPU), and the ladder's narrow segment by model_agreement, which reruns the model bench (about 250 s of CPU a corner) and no trip or classify run. The user CPU time of ``.ci/run`` is in the design notes.
   * - DR11
     - At ss_cold standard transmission gates at 0.84 to 0.9 V are nearly off, so the tap cannot settle.
     - high
     - lvt devices in every transmission gate, and a 0.1 mV budget for off-gate leakage into the tap.
     - trip at code 15 at ss_cold and ff_hot, with the settled tap printed (tap_code15_mv).

A second review of the plan added one case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Trim mismatch
     - At 6% sigma per unit source, the 31 to 32 step has a sigma of 0.48 LSB, so at 3 sigma an offset near zero can be left up to 1.75 mV off, and the model, whose steps are fixed, would not show it.
     - high
     - The unit sources are sized from the major-carry error (trim_dac). The model must draw every s_j and s_h from the kit's mismatch coefficients and the unit's size, and the budget carries the major-carry term.
     - the trim bench prints the 31 to 32 step (lsb_mv), the trip bench runs 8 mismatch samples at every corner, and the model bench draws each unit source and the half unit in 1000 channels at every corner (trip_error_model).

Review of the schematic channel
-------------------------------

The landed schematic channel was reviewed as a design review would, with the netlists and benches read, the waveforms plotted, a fresh clone's CI timed on a slower machine, and the crossed corners run. The findings and what now covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim bench at sf, 0 C, 1.62 V with high passives gives a trim range of 18.7 mV, below the 20 mV limit, and ss_cold leaves 0.5 mV of margin.
     - high
     - The bias diode is built of twelve DAC units, so the unit current (10.5 uA in all) no longer drifts against the units over corners, and an lvt cascode on each bit keeps the unit drains off the outputs, where the latch's kick had turned their capacitance into a code-dependent error. The trim range is now 25.29 mV or more at every locked and crossed corner on the extracted core (ss_cold in CI, 25.30 mV at ss_cold_rc_low in ``make crossed``).
     - trim_range at every locked corner in CI, and at every crossed corner in ``make crossed``.
   * - R2
     - The 31 to 32 step reaches 1.45 mV at sf_hot against a mean step of 0.70 mV, because the kit scales its corner shift with each instance's total width.
     - medium
     - Every bit is built from separate unit instances of one width, and the bias diode from the same units. The steering switches sit below one shared cascode on each output, so the latch's kick no longer reaches their gates (R8).
     - The trim bench prints the 31 to 32 step and the mean step at every locked and crossed corner; the trim_dac configuration holds the major-carry error to 0.3 of a step with its outputs held. In the channel the step is 0.95 to 0.97 mean steps at every corner, where it was 1.44 at sf_cold and 1.24 at sf_hot (design notes, Steering below the cascodes).
   * - R3
     - ``.ci/run`` took 190 CPU-minutes on a slower machine, too much for 2 cores under the 120-minute cut.
     - high
     - Trip and drift searches by bisection inside one transient in place of staircases, bisection steps read at the first clock edge, the delay transient without its 0.1 ns step ceiling, the circuit fault moved from the channel's trim bench to the trim DAC's LVS, and the preamp drawn with half as many fingers (44 devices where it had 64). Wider fingers in the trim DAC cut each bench's CPU time by a third but put the bits out of step at cold corners, and were taken back. Later, xtrtol=7, a 50 ns step ceiling and fewer idle clock edges in the whole-channel decks (R9).
     - The user CPU time of ``.ci/run``, in the design notes: 161, 129 and 131 CPU-minutes in three runs in a fresh clone on an otherwise idle machine, against the aim of 130 (two thirds of the landed tree's 195), and 169 CPU-minutes once the model, the logic benches and their faults were added, which missed the aim. With R9's cuts and the trim DAC of R8 the whole run cost 6,707 s (112 CPU-minutes) beside the landed tree's 15,307 s, started together, so the aim of 7,784 s is met even on a shared machine.
   * - R4
     - The drift bench ran the nominal netlist, whose drift is zero by construction.
     - medium
     - The drift bench calibrates each mismatch sample at 37 C and finds the trip point with the code held at 37, 0 and 70 C.
     - drift (stretch), 4 mismatch samples at tt, with the trip point at each temperature printed (0.06 to 0.31 mV in the CI run of commit adc5eb8).
   * - R5
     - The trip shift between sig sources of 2 kOhm and 100 Ohm was never printed.
     - low
     - The delay bench bisects the trip point with both sources.
     - source_shift_mv, printed by the delay bench at every corner and temperature.
   * - R6
     - ``benches/core.inc`` and ``benches/noise.sp`` copied the top's buffers and wire loads.
     - low
     - ``spice/comparator.spice`` holds the core once, and the top and the core benches include it.
     - Reading. Nothing to run.
   * - R7
     - A 0.7 kOhm resistor joined two port names of the preamp's bias node and carried no current.
     - low
     - The preamp exports its bias node as one port, and the trim_dac joins it in ``spice/comparator.spice``.
     - LVS of the preamp.

Review of the extracted core
----------------------------

The tree of commit 7a09e2a (extracted preamp, latch and trim DAC, the model, the logic and its flow) was reviewed in the same way. The netlists and the trip waveform were read, a fresh clone's ``.ci/run`` was timed on a second machine of the same kind, and held-out runs were made on other mismatch draws, codes, offsets and patterns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - On other mismatch draws a channel at ff_hot calibrated to code 31 and kept 0.70 mV of offset after calibration, against the stretch limit of 0.75 mV, because its 31 to 32 step was about 1.4 mean steps. The latch's kick reached bit 5's steering switch gates through their gate-drain capacitance, and the gate capacitors only damped it.
     - medium
     - The steering switches sit below the cascodes: unit sources, then the switch pair, then one shared lvt cascode on each output. The outputs see the same two cascode drains at every code, and no switch gate sees the output swing. Bit 5's gate capacitors made no difference to the trip points once the path was gone and were removed.
     - The trim bench's 31 to 32 step and mean step at every locked corner in CI and at every crossed corner in ``make crossed`` (0.95 to 0.97 mean steps at all eleven corners), the trim DAC's major_carry_error with its outputs held, and offset_after_cal over the trip bench's 24 samples (at most 0.44 mV in the CI run of commit 4605128, where commit 4d8d96d gave 0.54 mV).
   * - R9
     - With a d_cosim device in a deck, ngspice forces trtol to 1, so the recorded trial of ``trtol=20`` tested nothing, and a fresh clone's ``.ci/run`` took 25,582 s of user CPU and 99 minutes on a slower machine of the same kind.
     - high
     - ``set xtrtol=7`` in ``[spice] init`` of ``signoff/empac.toml``, which the model bench's channel deck also reads, a 50 ns step ceiling in the whole-channel decks once the time step was no longer held by trtol, and no clock edge before the one that arms the logic, between searches or after done. Every printed figure of the classify, trip and drift benches was compared on one netlist before and after each change.
     - The user CPU time of ``.ci/run`` against the landed tree's, started together on one machine (6,707 s against 15,307 s, a ratio of 0.44), and the before and after figures, all in the design notes.
   * - R10
     - ``make crossed`` ended in an error on every run, because ``signoff sim`` judged the power row at 1.98 V and 70 C, where the specification sets it at tt alone.
     - low
     - The target's verdict is the table's: every other row must be met at every crossing, with no figure missing, and power is printed as a figure.
     - ``make crossed``, run once on commit 6b49e51 (no error, power printed as a figure, 91.2 uW at fs_hot), and tests of the table in ``tests/test_crossed.py``.
   * - R11
     - The model's offset sigma before calibration (1.88 mV at tt) leaves out the latch's cross-coupled pair, and sixteen samples gave 2.22 mV.
     - low
     - ``make offset-spread`` measured 2.20 mV over 128 samples at tt (95% interval 1.96 to 2.51 mV), so the gap is shown. The model now counts the latch's cross-coupled nfets, at 0.23 of their threshold at the latch input, a weight measured on the extracted core by moving each device's threshold by 10 mV. Its sigma at tt is then 1.98 mV, inside the interval.
     - ``make offset-spread`` and its record in the design notes, and the model bench's printed cross_sigma_before_cal_mv.
   * - R12
     - ``make channel`` in a fresh clone under ``env -i`` stopped when Magic was killed by signal 11, and ``VCM`` in ``empac/stimulus.py`` was read by nothing.
     - low
     - The Makefile gives HOME a folder under ``build/`` when it is unset, and the constant moved into the measurement tests, the only readers.
     - ``make channel`` and ``make test`` in a fresh clone of commit 6b49e51 under ``env -i`` with PATH, PDK_ROOT and PDK alone, both passed. ``signoff extract signoff/preamp.toml preamp`` the same way on commit 7a09e2a failed with Magic killed by signal 11, and passed with HOME set to an empty folder.

Review of the plan beyond the specification
-------------------------------------------

The plan for the drawn channel, the 32-channel time-multiplexed mode and the CPU budget of CI was reviewed before any of it was designed, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A cap of 10,000 s of user CPU equals what ``.ci/run`` already cost, so the mode's runs and the drawn levels would take it past 90 minutes on 2 cores.
     - high
     - The budget is relative: a new tree's ``.ci/run`` may cost no more user CPU than the landed tree's, measured side by side on one machine. The tdm rows share the classify bench's transient, and each new bench is priced from its first run and paid for by a measured cut.
     - The side-by-side CPU of ``.ci/run`` in the design notes: commit 4605128 took 0.44 of the landed tree's, and commit 34c4a69, with the time-multiplexed mode, was timed the same way against commit 7a09e2a (Simulation cost), and commit 7d78cfc, with every block drawn, took 0.64 of it (Every block drawn). The tdm rows share the classify bench's transient and calibration, whose price was measured at tt before the rest was built (453 s against 212 s, Time-multiplexed mode).
   * - B2
     - With only the top drawn level listed, the model bench loses its blocks and the trim and delay benches fall back to the schematic, so delay would pass on the wrong netlist.
     - high
     - Every drawn level is listed with its layout, and each bench instantiates the highest drawn level that holds what it drives.
     - Each run folder's ``cells.spice`` in the two-core CI run of commit 0c28e93 (README, what each bench simulates): trip, drift and the model's channel deck simulate the extracted ``empac``, trim and delay the extracted ``comparator``, and the model's split core and the noise bench the extracted blocks, with the scratch check of B9 showing that a listed parent leaves a leaf's extraction in place.
   * - B3
     - Once the ladder is drawn, ``ladder_segment_narrow.patch`` changes only the schematic, LVS does not compare resistor bodies, and the fault escapes.
     - medium
     - The patch changes the ladder's drawing script too, and its ``[[fault]]`` entry rebuilds the layout.
     - The faults check of ``signoff run`` in the CI run of commit 7d78cfc: with the segment narrowed in the drawing and the layout rebuilt, model_agreement failed at 0.78 to 0.80 mV at every corner, and the ladder's own ladder_tap_error at 1.11 to 1.14 mV.
   * - B4
     - A crosstalk search with channel 0's code held cannot see the ladder tap's settling, so a tap 2.2 mV off at the decision would pass.
     - medium
     - Channel 0 sits at vcm + 0.45 V with code 15 in one search and at vcm - 0.45 V with code 0 in the other, and a tdm_trip_error row holds channel 1's trip point within 2 mV of its tap.
     - tdm_crosstalk and tdm_trip_error at every corner in the classify bench, in the CI run of commit 34c4a69 and again with every block extracted in the CI run of commit 7d78cfc (0.019 and 0.48 mV at worst). Their first run found the case: channel 1's trip point moved by 0.356 mV at ss_cold between the two searches, from a ladder tap still 0.23 mV off at the decision, and the tree's gates were widened (design notes, Ladder tap settling at ss_cold).
   * - B5
     - Channel 0's victim decision always follows channel 31 as a victim, so the wrap never sees an overloaded predecessor.
     - low
     - One more decision puts channel 0 as a victim right after channel 31 as an aggressor.
     - tdm_classify at every corner, in the CI runs of commits 34c4a69 and 7d78cfc (0 errors): the decision after frame 2 puts channel 0 as a victim right after channel 31 as an aggressor, and ``tests/test_tdm.py`` checks that the generated pattern does so.

Review of the drawn channel and the time-multiplexed mode
---------------------------------------------------------

The tree of commit bea74ce was reviewed as a design review would: netlists read, a fresh clone's ``.ci/run`` run on a machine of the slowest kind seen, and held-out runs made. The findings below are those that this tree covers; R14, R15, R16 and R18 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - On a machine of the slowest kind seen, with its cores shared, signoff stopped classify at its 45-minute limit with 200.6 of 223 us simulated and the model bench at its 20-minute limit, so eleven rows had no value and CI failed with every circuit sound. The limits had been set at four times a run's CPU on an idle, faster machine.
     - high
     - Each bench's ``minutes`` is at least three times its longest run on the slowest machine measured, and the design notes list each bench's CPU.
     - The minutes in ``signoff/empac.toml`` and ``signoff/cal_switch.toml`` with the table they come from, the CPU of every bench in one ``.ci/run`` (design notes, CI on two cores), and the two-core CI runs of commits a688dae and c59ad70, which no time-out stopped. CI on a machine of the slowest kind is not run here.
   * - R17
     - In every ngspice run of ``empac_logic``, cfg_rdata read trim[3:0] and an OR of bits, because the cosim output vector was 36 bits wide and the shim tests each bit with a 32-bit mask.
     - medium
     - Every d_cosim vector at 31 bits or fewer; cfg_rdata and decision leave the transistor runs (B6), and the read-back stays in the Verilator logic bench.
     - ``tests/test_cosim.py`` on every wrapper and deck, and the logic bench's read-back cases (logic_bench, 0 failures, in the two-core CI runs of commits a688dae and c59ad70).

Review of the plan for the macros
---------------------------------

The parts of the plan on the macros, the residual offset, the mode's host interface and the CPU budget of CI with its time-outs were reviewed before any of it was designed, by reading and hand calculation. The findings below are those that this tree covers; B8 and B10 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B6
     - ``empac_logic`` drives 36 bits, and bits above 30 of a d_cosim vector read wrong in ngspice's Verilator shim, so a misread sel or group bit would select the wrong channel.
     - high
     - The cosim output carries cal, trim, done, code, sel, group, event_valid and event_channel (30 bits); decision and cfg_rdata stay out of the transistor runs, and the Verilator logic bench keeps the read-back.
     - ``rtl/empac_logic_cosim.v`` and ``benches/logic.inc`` at 30 bits, held there by ``tests/test_cosim.py``; tdm_classify and tdm_events at every corner in the two-core CI runs of commits a688dae and c59ad70 (0 errors), and the classify bench at tt giving the same 17 figures with the 30-bit and the 36-bit wrapper (design notes, CI on two cores).
   * - B7
     - The landed tree's CI failed on the slowest machine seen through time-outs, and a budget relative to it keeps every later tree at the 120-minute cut on two cores.
     - high
     - The budget is absolute as well: the final ``.ci/run`` runs in a fresh clone on two cores (``taskset -c 0,1``), and its wall time scaled to the slowest machine by the yardstick trip run stays under 100 minutes. KLU is a first measured cut, never set for ``.noise``.
     - The two-core ``.ci/run`` of commit c59ad70 in a fresh clone, with yardstick runs beside it (87 minutes scaled to the slowest machine, above the 80 aimed at and within the 100), and the measured cuts with their figures before and after (design notes, CI on two cores). With the single-channel macro, the two-core run of commit 0c28e93 scaled to 86 minutes (design notes, The single-channel macro). CI on two cores of the slowest machine is not run here.
   * - B9
     - The model's split core and the noise bench instantiate preamp, trim DAC and latch on their own; if a listed parent took their extraction away, the model's bit steps, half unit and common-mode slope would come from schematics and no row would fail.
     - medium
     - Checked first on a scratch assembly (the drawn latch inside a parent, both listed): a bench that instantiates the leaf alone gets the leaf's extraction, one that instantiates the parent gets the parent's flat extraction, and one with both gets both. The split core therefore stays on the extracted blocks, with no port of its own for the half unit.
     - The scratch check (design notes, The single-channel macro) and the ``cells.spice`` of the model and noise benches in the two-core CI run of commit 0c28e93, which name the five blocks (and, for the model's channel deck, the macro) as extracted by Magic.
