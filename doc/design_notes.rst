Design notes
============

These notes keep each failure met while building the channel, with its cause and fix, and the figures that later work depends on.

Simulation cost
---------------

All times are user CPU seconds from ``/usr/bin/time`` on this machine (8 cores), with one ngspice thread a run. A later machine may have 2 cores, and CI is cut at 120 minutes, so the budget is CPU time.

The landed schematic channel (commit 88b79d1) took 11,676 s of user CPU (195 CPU-minutes) and 44.5 minutes of wall time for its whole ``.ci/run`` in a fresh clone, with one layout worker sharing the machine. An earlier run of the same tree beside three workers lost eight trip runs to their time-outs and is not counted.

Each bench was timed at tt in runs started together on the same machine, the landed tree beside this one. The later columns add the drawn blocks as extracted netlists.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Landed tree
     - This tree, schematic blocks
     - Preamp and latch extracted
     - Whole core extracted
   * - classify
     - 181
     -
     - 272
     - over 481 (cut at 8 minutes)
   * - trip, 2 samples
     - 444
     -
     - 390
     - 799
   * - drift, 2 samples
     - not timed beside it
     -
     -
     - 783
   * - trim
     - 284
     - 32
     - 47
     - 138
   * - delay, 37 C
     - 169
     - 20
     - 38
     - 130
   * - noise
     - 7
     -
     -
     - 7

The benches were changed as follows.

* trip: a search of eight decisions a code inside one transient replaces the staircase of 31 steps, so a run is 82 clock cycles against 151.
* drift: calibration at 37 C, then three held-code runs of 17 us that search the trip point the same way, against three 85-cycle runs of the landed bench.
* trim: one transient a code, with 13 decisions of bisection, replaces 13 transients a code.
* delay: the two searches (2 kOhm and 100 Ohm sources) share one transient, and the delay transient has a 1 ns step ceiling where it had 0.1 ns.
* The circuit fault moved from the channel's trim bench, which reran at three corners, to the trim DAC's LVS.

Three candidates gave nothing. A step ceiling of 20 or 50 ns left the cost of classify unchanged, ``trtol=20`` left the trip bench at 337 s against 340 s, and KLU at 835 s against 799 s, with the same figures in each case.

The figures moved by less than their resolution where the same netlist could be run both ways. Reading each bisection step at the first clock edge instead of the second moved the delay bench's trip point by one step (0.015 mV, -0.564 to -0.549 mV) and the delay by 0.8 ps. The trim bench's new search with a 10 ns step ceiling matched the same search at 2 ns within one step (0.015 mV at code 63). The old trim bench, on the schematic with the wire loads that the drawn blocks have since lost, gave a trim range 0.044 mV lower (24.177 against 24.221 mV) and steps within one step of the new figures. The old and new trip benches were not run on one netlist. The search's last bracket is 0.075 mV where the staircase's was 0.2 mV.

The whole ``.ci/run`` of that tree (commit 9750ec8, fresh clone, empty HOME) passed in 71 minutes of wall time and 24,021 s of user CPU (400 CPU-minutes), twice the landed tree's 195. Its first 40 minutes shared the machine with crossed-corner and bench runs, so the figure is high by an amount that was not measured. The drawn blocks extracted to 326 devices (trim DAC, against 102 in its schematic and 36 in the landed one) and 64 (preamp, against 17), each finger and dummy a device of its own, and each time point cost about three times as much while the number of time points was unchanged (29,275 against 29,329 in a trip run).

Fewer, wider fingers
   The extracted channel held 584 devices: 326 in the trim DAC, 92 in the ladder, 64 in the preamp, 48 in the eight kit buffers, 42 in the latch and 12 in the cal switch. Each finger is a device of its own in Magic's netlist. Two cuts were tried: the trim DAC's switches and cascodes in fingers of up to 1.68 um where they had one 0.42 um finger a unit (188 devices in the DAC), and the preamp's pair in 8 fingers of 16 um a side where it had 16 of 8 um (still ABBA with a dummy at each end), with its tail in 4 fingers where it had 8 (44 devices in the preamp).

The table below gives user CPU seconds of one run at tt (``signoff sim ... --corner tt --samples 0``): the tree before the change (commit b8d4a29) and the tree with both cuts, run as pairs started together, two pairs at a time on the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - 326-device trim DAC, 64-device preamp
     - 188-device trim DAC, 44-device preamp
     - Change
   * - trip
     - 162.9
     - 104.6
     - -36%
   * - classify
     - 228.2
     - 149.3
     - -35%
   * - drift
     - 221.9
     - 136.6
     - -38%
   * - trim
     - 64.5
     - 39.6
     - -39%
   * - delay, 0 and 70 C
     - 99.2
     - 68.9
     - -31%
   * - noise
     - 5.6
     - 5.2
     - -6%

The trip run gave the same figures on both netlists (trip points at codes 0, 8 and 15 of -0.3375, -32.263 and -60.188 mV, final code 31), and the delay moved by 2.4 ps at most. The delay bench's trip points, taken before calibration, moved by 0.015 mV at 0 C and 0.059 mV at 70 C, as the nominal offset before calibration did in the trim bench (0.004 to 0.044 mV). Classify kept 0 errors and 43 cycles; its power rose from 77.54 to 78.15 uW.

The DAC's wider fingers were taken back. Bits 0 and 1 kept narrower fingers than the rest, so the bits no longer shift alike, and the channel's 31 to 32 step at ss_cold_rc_low went from 1.08 to 1.37 mean steps, at sf_cold from 1.51 to 1.72 and at sf_hot from 1.65 to 1.85 (``make crossed`` on both netlists). With the outputs held the DAC's own step was still within 0.0034 of a mean step, so the error comes with the latch's kick (see Major carry at sf). The preamp's fingers stay: with them alone (commit a9cf274) the trim range at tt is 29.33 mV where it was 29.70 mV, and the power 78.13 uW where it was 77.54 uW.

The preamp's fewer fingers alone saved little: in one batch of three trip runs at tt started together, the tree before the change took 256.8 s of user CPU, this tree 246.0 s (-4%) and the landed schematic tree, with its 151-cycle staircase, 135.5 s. The same trip run of the tree before the change took 162.9 s earlier the same day, so a figure on this machine can move by half from one hour to the next, and only runs started together are compared here. With the extracted core each cycle of the trip run costs about 3.3 times as much as on the landed schematic (246.0 s for 82 cycles against 135.5 s for 151).

The whole ``.ci/run`` was timed twice in a fresh clone with HOME unset and the machine otherwise idle. Commit a9cf274 passed in 21 minutes 48 seconds of wall time and 9,661 s of user CPU (161 CPU-minutes). Commit adc5eb8, which adds only bit 5's two gate capacitors, passed an hour later in 17 minutes 58 seconds and 7,756 s (129 CPU-minutes); started together, the trip runs of the two trees cost the same within 8%. A third run, of commit 4738fac, whose trim DAC script draws the same GDS, took 18 minutes 0 seconds and 7,858 s in a fresh temporary clone. The aim of two thirds of the landed tree's 11,676 s (7,784 s, 130 CPU-minutes) is met by the second run by 0.4% and missed by the first by 24% and by the third by 1%, so it is not held; the two runs differ by what the machine itself does from one hour to the next, and the landed tree's own figure came from a shared machine. Three attempts are recorded: the benches cut in decisions, the trim DAC's wider fingers (taken back), and the preamp's fewer fingers. The larger figure would take about 81 minutes on 2 cores, inside the 120-minute cut. The item stays open in ``signoff/pending``. The earlier figure of 400 CPU-minutes for commit 9750ec8 came from a machine shared with other runs, and shows how far user CPU time grows when the cores are shared.

The model, the logic's three benches and their two planted faults add to that cost. The whole ``.ci/run`` of commit 4d8d96d, in a fresh clone under ``/work`` with HOME unset and the machine otherwise idle, passed in 23 minutes 57 seconds of wall time and 10,115 s of user CPU (169 CPU-minutes), with every configuration at SIGNOFF PASS. Against the 7,858 s of commit 4738fac the rise is 2,257 s. The parts timed alone with ``signoff sim`` account for about 1,750 s of it: the model bench at three corners (247, 260 and 251 s), the planted ladder fault, which reruns that bench at three corners (about the same again), the logic bench (31 s, most of it the Verilator build) with its planted fault (35 s), the flow (94 s), the reset test (3 s) and the model tests in ``make test`` (about 25 s). The rest is within what the machine varies from hour to hour. A second run, of commit 6119875, which changes only documents, passed in the same way in 23 minutes 56 seconds and 9,725 s of user CPU (162 CPU-minutes), with the same figures; the two runs differ by what the machine does from one hour to the next. The larger would take about 85 minutes on 2 cores, inside the 120-minute cut, but a machine at half this one's speed would not finish. The aim of 7,784 s stays unmet and open in ``signoff/pending``.

Time step of the whole-channel decks
   The classify, trip and drift decks and the model bench's channel deck hold d_cosim and its bridges. ngspice then forces trtol to 1 for the whole run and says so in every log ("Reducing trtol to 1 for xspice 'A' devices"), so the trial of ``trtol=20`` above changed nothing. Three cuts were made, and each was checked on one netlist, the extracted core of commit 7a09e2a, at tt.

   * ``set xtrtol=7`` in ``[spice] init`` of ``signoff/empac.toml``, after which the log says "Override trtol to 7". The model bench wrote its own ``.spiceinit`` into each deck's folder, and ngspice reads that file in place of the one that signoff writes, so the bench now writes one only when it runs outside signoff.
   * Clock edges that decide nothing. The clock starts at edge 4 (10.5 us), whose falling edge arms the logic after reset release, where it started at edge 0. Classify and trip take their first decision at edge 47, the first rising edge after done, where they began at edges 49 and 48. The trip bench moves to the next code together with the search level, 0.9 us ahead of the code's first decision, where it spent two settling edges. The drift bench stops its calibration run 0.2 us after done rises, where it ran two edges more, and its held-code searches start at edge 5. A trip run now clocks 67 edges (76 before), classify 107 (113), and drift 43 in calibration and 9 in each held run (49 and 11).
   * A step ceiling of 50 ns in place of 5 ns. With trtol at 1 the truncation error set the step (2.8 ns on average in a trip run), and a ceiling of 20 or 50 ns cost the same as 5 ns (Step ceiling, below). With xtrtol=7 the 5 ns ceiling set most of the time points between clock edges. The clock edges and the signal's steps are breakpoints, so the ceiling sets only the steps between them.

   Variant A is commit 7a09e2a, B adds xtrtol, C adds the clock cuts to B, and D adds the step ceiling to C (at 20 and at 50 ns). Each cell is the user CPU time of ``signoff sim signoff/empac.toml BENCH --corner tt`` from ``/usr/bin/time``, trip and drift with ``--samples 2`` (the first two of the CI samples), one ngspice process a variant. A, B and C were started together. The two D variants were started together 12 minutes later while A's drift run was still going, and the model benches of A and D at 50 ns were started together afterwards.

   .. list-table::
      :header-rows: 1

      * - Bench at tt
        - A
        - B
        - C
        - D, 20 ns
        - D, 50 ns
      * - classify
        - 373
        - 299
        - 293
        - 220
        - 212
      * - trip, 2 samples
        - 574
        - 427
        - 414
        - 278
        - 225
      * - drift, 2 samples
        - 559
        - 445
        - 394
        - 246
        - 220
      * - model
        - 402
        -
        -
        -
        - 255

   Every printed figure was the same in every variant, with the exceptions below. These are the classify bench's cal_cycles (43), classify_errors (0) and trim code (31), the trip bench's trip points at codes 0, 8 and 15 and its trim codes (35 and 34) for both samples, and all 32 figures of the model bench, among them agreement_mv (0.010593), the final codes (31 and 31) and every step.

   * power_uw was 78.1349 uW in A, 78.1360 uW in B and 78.1367 uW in C and both D. The largest change is 0.0018 uW, 2.3e-5 of the figure, which is below the transient's reltol of 1e-4.
   * The trip bench's tap levels moved by less than 0.0001 mV (tap_code0_mv -0.07931 mV in A and -0.07940 mV in C), and offset_after_cal moved with them (0.40819 and 0.40811 mV). The search's bracket is 0.075 mV.
   * In drift sample 1 the trip points at 37 and 70 C lie on the boundary between two brackets of the search (-32.4375 mV), and each variant puts them on one side or the other. At 37 C they were -32.4688 mV in A and -32.4062 mV in the rest. At 70 C they were -32.4062 mV in A, B and D at 20 ns, and -32.4688 mV in C and D at 50 ns. drift_mv was 0.0625 mV in A and 0.125 mV in the rest, one step of the search's 0.0625 mV bracket. xtrtol alone (A to B) moves it, so this is the search's resolution and not a cut. Sample 2 was the same in every variant.

   The trim bench has no d_cosim and keeps its 10 ns ceiling. At 50 ns it took 54 s against 64 s at tt on the new trim DAC, started together, but its trip point at code 32 moved by one step (-0.5786 to -0.5933 mV). About 30 s over three corners is not worth a moved figure.

   ngspice's ``rusage`` after the first trip sample gives where the time of a run goes.

   .. list-table::
      :header-rows: 1

      * - Trip sample 1, tt
        - A
        - B
        - C
        - D, 50 ns
      * - accepted time points
        - 29,409
        - 23,201
        - 21,483
        - 8,404
      * - rejected time points
        - 5,411
        - 2,635
        - 2,355
        - 2,392
      * - Newton iterations
        - 97,355
        - 77,014
        - 70,414
        - 40,763
      * - iterations per time point, rejected included
        - 2.8
        - 3.0
        - 2.9
        - 3.8
      * - transient time (s)
        - 334.0
        - 247.0
        - 198.4
        - 115.9
      * - device load (s, share)
        - 245.1 (73%)
        - 179.8 (73%)
        - 142.2 (72%)
        - 85.6 (74%)
      * - matrix factor and solve (s, share)
        - 51.4 (15%)
        - 39.5 (16%)
        - 32.7 (16%)
        - 19.3 (17%)
      * - truncation error (s, share)
        - 9.7 (3%)
        - 6.8 (3%)
        - 5.7 (3%)
        - 2.7 (2%)

   The netlist has 2,872 equations, and each Newton iteration costs about 3 ms, three quarters of it in the device models' load. The cost of a run therefore follows the number of iterations, and the cost of an iteration follows the number of extracted devices. The new trim DAC (Steering below the cascodes) extracts to 266 devices where the old one had 328, which cuts about a tenth of the channel's devices.

The whole ``.ci/run`` of this tree (commit 4605128) and of the landed tree (commit 7a09e2a) were timed side by side. Each ran in a fresh clone under ``/work`` with a copy of ``shared/`` beside it, as ``env -u HOME CI=true /usr/bin/time bash .ci/run``, and both were started together on the otherwise idle machine (8 cores). Both passed, with every configuration at SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Tree
     - User CPU (s)
     - Wall time
     - Wall time of the empac rows (spec check)
   * - landed, commit 7a09e2a
     - 15,307
     - 49 min 44 s
     - 2,722 s
   * - this tree, commit 4605128
     - 6,707
     - 31 min 2 s
     - 1,481 s

The ratio is 0.44, against the aim of 0.85. Both figures are higher than the same trees give alone, because the two runs shared the cores: the landed tree took 9,577 to 10,115 s alone on this machine earlier the same day. The ratio of runs started together is the figure to compare. The final commit b16d9bb, which differs from 4605128 in documents, the datasheet's pictures and the offset spread script (outside CI), then ran alone in a fresh clone in a folder from ``mktemp -d``, with HOME unset and the machine otherwise idle. It passed in 13 minutes 59 seconds of wall time and 5,165 s of user CPU. That is about 43 minutes on 2 cores of this machine. The review's slower machine took 25,582 s for the landed tree, 2.6 times this machine's figure alone, so this tree would take about 13,400 s there, about 112 minutes on 2 cores, inside the 120-minute cut with little to spare. Scaled by the side-by-side ratio instead (0.44 of 25,582 s), it would take about 94 minutes there. The aim of 7,784 s, open in ``signoff/pending`` since commit a9cf274, is met even by the shared run, so that item has left the list. The cuts that paid for it are those of Time step of the whole-channel decks and the trim DAC's 62 fewer extracted devices. The faults check took 252 s of wall time in this tree's run, while the landed tree's spec check still ran beside it, and 176 s in the landed tree's run, which reached it after this tree's run had ended.

The tree with the time-multiplexed mode (commit 34c4a69) was timed the same way against the landed tree (commit 7a09e2a): two fresh clones under ``/work/sbs``, each with a copy of ``shared/`` beside it, each run as ``env -u HOME CI=true /usr/bin/time bash .ci/run``, both started together on the otherwise idle machine (8 cores). Both passed, with every configuration at SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Tree
     - User CPU (s)
     - Wall time
     - Wall time of the empac rows (spec check)
     - Faults check
   * - landed, commit 7a09e2a
     - 13,666
     - 49 min 3 s
     - 2,633 s
     - 211 s
   * - this tree, commit 34c4a69
     - 7,891
     - 42 min 38 s
     - 2,021 s
     - 386 s

The ratio is 0.58, inside the budget of 1. The same commit then ran alone in a fresh clone in a folder from ``mktemp -d``, with HOME unset and the machine otherwise idle: it passed in 22 minutes 37 seconds of wall time and 7,033 s of user CPU, against 5,165 s for commit b16d9bb alone, so the mode costs about 1,870 s. That is still under the earlier aim of 7,784 s, two thirds of the landed tree's CPU alone. A last fresh clone of commit c73deb1, which only renames constants in the classify pattern's generator (the generated stimulus is unchanged) and drops a dead line from its test, passed alone in 19 minutes 21 seconds and 5,882 s of user CPU, every configuration at SIGNOFF PASS. The two runs alone differ by 1,150 s for the same circuits and benches, which shows how far a run alone on this machine moves with what else the host is doing; the side-by-side ratio is the figure to compare. The three classify runs are the longest of the spec check (519 to 620 s of wall time each, against about 90 to 150 s for a trip run), and the scan's planted slip adds a rerun of the logic bench to the faults check. On the review's slower machine, 2.6 times this one's CPU time, the tree would take about 18,300 s, which is about 152 minutes on 2 cores against the 120-minute cut, where the landed tree would take 213 minutes. The relative budget holds, but the absolute cut on such a machine does not, so the next bench must be paid for by a cut, and the classify and trip runs are where the time is.

Each bench's ``minutes`` in ``signoff/empac.toml`` is a wall-clock limit with room for a loaded machine: in the CI run of commit 9750ec8 a trip run at tt took 33 minutes while 19 runs shared the eight cores, and 16 minutes at ss_cold with eight.

Failures and fixes
------------------

Simulator tolerance
   The first trim bench found the trip point at code 31 below the one at code 32, the wrong way round, and the delay bench found the comparator still deciding spike 1 mV below its own trip point. At the default ``reltol`` of 1e-3 the latch decisions near a few millivolts were set by the simulator's error on nodes near 1 V, and moved with the time step; at ff and 0 C they were wrong within +-2.25 mV. With ``reltol=1e-4`` (and 1e-5, which gave the same) the trip points are clean and the 31 to 32 step has the right sign. The option is set for every run in ``signoff/empac.toml``.

Bias start-up
   The nbias node carries the gates of the bias diode, the tail and the DAC sources (about 2,500 um2), charged from the 2 uA bench current. The first core benches clocked 0.5 us after a 1 us supply ramp, before nbias had settled. The core benches now wait 5 us after the ramp before the first edge, and the channel benches release reset at 10.25 us, 5.25 us after the supply is up. With the final sizes nbias settles to 1 mV 1.2 us after the ramp.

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
   The kit scales its ss and ff threshold shift with the total width of an instance, so small bits drift against the MSB over corners. With a unit of w=1.5 l=12 the 31 to 32 step was 0.63 mV at ff_hot, below the 0.72 mV aim. A larger unit (w=2 l=16) gave 0.881 to 1.133 units over corners. Each bit is now built of separate unit instances, so that every bit shifts alike (see Trim range and steps over corners).

Model bins
   A single wide device (w=48, nf=1) fell in another model bin and gave 29% more current per um than the unit, and a w=0.75 half unit gave 0.43 to 0.48 units. Every bit was then drawn as 2^j fingers of the unit width and is now 2^j unit instances; the half unit is two units in series (0.47 to 0.49 units over corners).

LSB window
   While sizing, the LSB reached 0.906 mV and then 0.96 mV at ff_hot after the tail was retuned. A bias diode of 14.5 units (unit current 2 uA / 14.5) and a retuned tail width (71 um) put it back inside the window in the DC sweeps. The tail still follows nbias with corner (28.5, 30 and 31 uA).

Trim mismatch
   A second review of the plan showed that at 6% sigma a unit, the 31 to 32 step would leave up to 1.75 mV at 3 sigma. The unit was sized from that case. Runs at tt_mm with seeds 1 to 30 and many instances a run gave 1.01% sigma for one unit (480 draws), 0.16% for the MSB source, and 0.075 units for the major-carry step of whole DACs (300 draws), so 3 sigma is 0.22 units, 0.18 mV at tt. The model's own draws of the steps are not built yet.

Open margins
   The landed schematic met trim_range with 0.5 mV of margin at ss_cold (20.53 mV) and missed 20 mV at sf_cold (18.7 mV); both now exceed 25 mV (see Trim range and steps over corners). The noise estimate at ff_hot is 441 uVrms on the extracted core (447 uVrms at sf_hot in ``make crossed``) against 500 uVrms; the pair alone gives about 356 uV, so the plan's 400 uV budget cannot be met with a 30 uA tail.

Layout and extraction
---------------------

Dummies kept by LVS
   The first preamplifier layout put its dummy fingers on the row's own diffusion, with source and drain on the tail (nfet) or an output (pfet) and the gate on a rail. Netgen drops a dummy only when all its terminals sit on one net, so these stayed in the extracted netlist and LVS failed. Each dummy now has its own diffusion, 0.3 um from the row, with one met1 plate tying every terminal to the rail.

Implant and npc spacing
   Tap strips ending 0.3 um from a ring or a well side, and dummies beside a row, left nsdm and psdm gaps of 0.05 um against the 0.38 um rule; facing gate bars 1.30 um apart left their npc 0.26 um apart against 0.27 um. The scripts draw one implant box over each device row, bridge implants between close taps, and keep facing gate bars 1.34 um apart.

Clock beside latch_a
   The first latch layout passed DRC and LVS, but its extracted netlist decided the wrong way at +20 mV at tt and ff_hot. The clock track ran 11 um beside latch_a (1.48 fF against 0.38 fF to latch_b), and set_b coupled 1.35 fF to latch_b against 0.23 fF to latch_a. The clock now runs above the pfets and drops on met3 to the gates at mirrored places, with a dummy end so that its track is symmetric, and latch_a and latch_b each sit between two nets of the same kind. The extracted latch_a and latch_b now differ by 18 aF (0.2%), which leaves a latch trip point of +0.13 to +0.45 mV at outp and outm, about 0.1 to 0.2 mV at the comparator input, before calibration.

Latch wiring load
   Extraction gives latch_a 9.0 fF against the 2 fF estimated, node_a 5.2 fF against 1 fF and outp 2.8 fF against 1 fF, 87.5 fF of wiring in all. The latch's own delay bench roughly doubles from the schematic (0.76 ns at tt) to the extracted cell (1.39 ns), and the channel's delay at ss_cold and 0 C goes from 1.52 ns to 2.46 ns with the latch alone extracted (2.49 ns with the whole core extracted, in CI).

Gate capacitors placed past the cell
   The first drawing of bit 5's gate capacitors (w=3 l=14 each, side by side) fit beside the switch rows with 1.68 um fingers, but with one 0.42 um finger a unit the rows reach 118 um of the array's 135 um, the second capacitor ran into the vss bar at the cell's edge, and LVS found trim5 shorted to the substrate. Taller capacitors (w=8.4 l=5) put the complement line's pad above the top of its gate riser, which left that capacitor's gate open. The capacitors are now w=5 l=7, their pads sit below the riser tops, and both fit inside the array's width.

Bench and run failures
----------------------

Step ceiling
   The transient's step ceiling was expected to set the cost of the whole-channel runs. Classify at tt cost the same with ``.tran 20n`` and ``.tran 50n`` as with ``5n`` (204 and 196 s of user CPU on a loaded machine, the 5 ns run cut by its time-out at 141 s), with the same figures. The time points cluster at the clock edges (81 in the 2 ns after a rising edge, 65 around the falling edge, about 30 in the rest of the cycle at reltol 1e-4), so the cost follows the number of decisions, not the step ceiling. The trip and drift benches were cut in decisions instead (below). This held only while d_cosim forced trtol to 1. With xtrtol=7 the ceiling set most of the time points, and the whole-channel decks now run at 50 ns (Time step of the whole-channel decks).

Searches in one transient
   The trip bench's 0.2 mV staircase spent 31 decisions a code. It now searches each trip point inside one transient: ngspice stops after each decision (``stop when time``), the script reads the SR outputs, moves a DC source in series with the signal (``alter``) and resumes. The first two decisions test the two ends of a +-2.4 mV window about the tap and six more bisect it, so eight decisions give a bracket of 0.075 mV where 23 staircase steps gave 0.2 mV. A trip point outside the window never crosses and voids the run.

Control language traps
   ``option temp=$temp`` inside ``foreach`` fails with "bad type"; the value must pass through a vector (``let celsius = $temperature``, then ``option temp = $&celsius``). ngspice ignores a ``stop`` earlier than the present time, so the drift bench sets its stops after each ``reset`` and deletes them after each search. Vectors made in one run's plot are gone once the next run starts. ``meas ... at=`` the last time point of a transient fails as out of interval, so decisions are read 50 ns before the end.

Wall-clock time-outs under load
   With three layout workers, a CI run and these benches sharing eight cores, delay, classify and drift runs passed their ``minutes`` and were stopped, and the landed tree's own CI run lost eight trip runs the same way. A bench's minutes are wall-clock time, so they are set with room for a loaded machine.

Magic without HOME
   ``make channel`` in a fresh clone under ``env -i`` stopped when Magic was killed by signal 11 while signoff extracted the preamp (``signoff extract signoff/preamp.toml preamp`` on commit 7a09e2a fails the same way, and passes with HOME set to an empty folder). ``.ci/run`` sets HOME itself, so CI never met it. The Makefile now sets HOME to ``build/home`` when it is unset, and ``make channel`` and ``make test`` passed under ``env -i`` on commit 6b49e51.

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

Major carry at sf
   With the drawn core of commit a9cf274 the 31 to 32 step was 1.68 mean steps at sf_hot and 1.51 at sf_cold (1.64 and 1.31 on the schematic), against the plan's 1 +- 0.3; every other crossed corner lay between 0.94 and 1.09. The trip point at code 31 sat 0.28 mV above its DC null and the one at code 32 0.22 mV below its own, a dead zone at the carry that reltol=1e-5 left unchanged and minimum switches did not clear. The DAC's own step with its outputs held is exact (major_carry_error under 1e-5 LSB at the three locked corners).

   The dead zone carries no memory of earlier decisions: at sf_hot, with every bisection decision preceded by one at -30 mV, at +30 mV or at the same level, the trip points at codes 31 and 32 came out the same to the last bit (0.6665 and -1.0327 mV, a trim bench variant run once on the extracted core with the 1.68 um fingers above). It follows the MSB switch gates instead. The latch's kick reaches them through the switches' gate-drain capacitance; bit 5's lines carry 32 units of switch on one buffer or inverter each, and bounce more for each unit than the small bits' lines, whose own wiring holds them. At code 31 bit 5 is on the outp side and at code 32 on the outm side, so its bounce gives errors of opposite sign at the two codes. On the schematic with the 1.68 um fingers, an ideal 2 pF on both of bit 5's gate lines brought the step at sf_hot from 1.75 to 0.95 mean steps and 300 fF to 1.06, while 150 fF more on bit 4's lines made it worse (1.26). On the schematic with 0.42 um fingers, 300 fF brought sf_hot from 1.64 to 1.02, sf_cold from 1.31 to 1.12 and ss_cold from 1.06 to 0.99.

   The DAC then got two MOS capacitors (nfet w=5 l=7, about 300 fF each in inversion), one on each of bit 5's gate lines, to the right of the switch rows. On the extracted core they bring the step at sf_hot to 1.24 and at sf_cold to 1.44 mean steps. They cost no simulation time that could be seen: a trip run at tt took 203.0 s of user CPU with them and 218.7 s without, started together. A first drawing with 6 by 6 um capacitors, on rows spaced for the 1.68 um fingers, did less (1.30 and 1.46).

   Which drawn block adds the rest at sf_cold was found on the netlist of commit a9cf274, without the capacitors, by running the trim bench at sf_cold and sf_hot with one block at a time as its schematic and the other two extracted (configurations written for this run only, not kept): all three extracted give 1.51 and 1.68 mean steps, the DAC as schematic 1.19 and 1.49, the latch as schematic 1.55 and 1.54, and the preamp as schematic 1.62 and 1.88; all three as schematics give 1.31 and 1.64. The drawn DAC's own wiring adds about 0.3 of a step at sf_cold, and the drawn latch about 0.15 at sf_hot. Which wires of the DAC did it was not isolated. The steering now sits below the cascodes (below), which closes sf_cold.

Attempts on the major carry (trim bench on the extracted core, 31 to 32 step over the mean step of codes 0 to 63; each variant passed the trim DAC's DRC and LVS):

.. list-table::
   :header-rows: 1

   * - Switch and cascode fingers, bit 5 gate capacitors
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - sf_hot
   * - 0.42 um, none (commit a9cf274)
     - 1.01
     - 1.09
     - 0.99
     - 1.51
     - 1.68
   * - up to 1.68 um, none
     - 1.05
     - 1.37 (ss_cold_rc_low)
     - 0.98 (ff_hot_rc_high)
     - 1.72
     - 1.85
   * - up to 1.68 um, 6 by 6 um
     - 0.93
     - 1.35
     - 0.93
     - 1.64
     - 1.44
   * - up to 0.84 um, 6 by 6 um
     - 0.97
     - 1.27
     - 0.95
     - 1.57
     - 1.36
   * - 0.42 um, 6 by 6 um, rows spaced for 1.68 um
     - 0.97
     - 1.11
     - 0.95
     - 1.46
     - 1.30
   * - 0.42 um, 5 by 7 um (commit 7a09e2a)
     - 0.95
     - 1.07
     - 0.95
     - 1.44
     - 1.24
   * - steering below one shared cascode on each output, no gate capacitors (commit 19a3966)
     - 0.95
     - 0.97
     - 0.97
     - 0.96
     - 0.97

Steering below the cascodes
   The kick path is now removed instead of damped. Each bit's unit sources feed its switch pair directly, every A-side switch drain (and the half unit's cal_n switch) meets on steer_m and every B-side drain (and the cal switch) on steer_p, and one lvt cascode on each of these nodes (w=4 l=0.15, two fingers around one drain) passes the current to outm or outp. The outputs see the same two cascode drains at every code, and no switch gate sees the output swing. The bias is unchanged (one unit into the lvt pfet diode that sets vc). Each bit is still built of separate unit instances, and the switches keep 0.42 um a unit, which holds the unit drains of the bits on one steering node within 1 mV of each other.

   A cascode now carries anything from no current to 63.5 units. In a DC operating point of the schematic DAC at ss_cold, with the outputs held 50 mV under the preamplifier's level (0.72 V), the steering nodes sit at 0.31 V with 63 units and 0.47 V with half a unit, so the units keep 0.31 V and the cascodes at least 0.25 V. At ff_hot the steering nodes sit at 1.07 to 1.28 V under outputs at 1.33 V.

   The two cascodes sit under the left dummy column, at the left end of the steering lines, with their gates on the vc line. The array, its bit placement, the dummy ring and the switch and inverter rows are as before, and the area stays 8689 um2. The capacitance of the outputs' own wiring fell from 23.5 fF (outm) and 25.6 fF (outp) to 0.95 fF each, vc from 26.0 to 12.6 fF, and the block's wiring from 728 to 698 fF (Magic's extraction in ``signoff run signoff/trim_dac.toml``, and for the old drawing in a copy of that configuration pointed at commit 7a09e2a's script and schematic).

   Magic's netlist of the DAC holds 266 devices where it held 328: the 64 cascode fingers became four and bit 5's two gate capacitors went. Both counts include the 63 units, the two devices of the half unit, the bias unit, 39 dummy units, 128 switch fingers, 28 inverter fingers and the bias pfet.

   The first arrangement tried met the target at every corner, so one attempt is recorded. Its 31 to 32 step lies between 0.95 and 0.97 mean steps at all eleven corners, and the trim range between 26.4 and 33.6 mV. The trim bench resolves each trip point to 0.015 mV, which is about 0.02 of a ratio. The trim DAC's own row with outputs held gives major_carry_error of 0.00039, 0.00046 and 0.00037 LSB at tt, ss_cold and ff_hot, where it was under 1e-5 LSB. The steering nodes move by about 1 mV between codes 31 and 32 (DC operating point at ss_cold), which is the likely cause, though it was not isolated.

Trim bench on the extracted core of commit 19a3966 (``signoff sim signoff/empac.toml trim --corner tt,ss_cold,ff_hot -j 3`` and ``signoff sim crossed/empac_crossed.toml trim --corner ff_cold,ss_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high -j 3``). The step before the change is that of the extracted core of commit 7a09e2a (table above); the crossed corners other than sf were not kept corner by corner and lay between 0.94 and 1.09.

.. list-table::
   :header-rows: 1

   * - Corner
     - 31 to 32 step over mean step, before
     - 31 to 32 step over mean step
     - Mean step (mV)
     - Trim range (mV)
   * - tt
     - 0.95
     - 0.948
     - 0.958
     - 30.02
   * - ss_cold
     - 1.07
     - 0.974
     - 0.842
     - 26.38
   * - ff_hot
     - 0.95
     - 0.974
     - 1.068
     - 33.57
   * - ff_cold
     -
     - 0.967
     - 0.939
     - 29.42
   * - ss_hot
     -
     - 0.965
     - 0.971
     - 30.48
   * - sf_cold
     - 1.44
     - 0.965
     - 0.911
     - 28.54
   * - sf_hot
     - 1.24
     - 0.969
     - 1.043
     - 32.75
   * - fs_cold
     -
     - 0.962
     - 0.868
     - 27.20
   * - fs_hot
     -
     - 0.973
     - 0.994
     - 31.21
   * - ss_cold_rc_low
     -
     - 0.974
     - 0.843
     - 26.39
   * - ff_hot_rc_high
     -
     - 0.974
     - 1.068
     - 33.57

In the CI run of commit 4605128 the trip bench's 24 mismatch samples calibrated to codes 28 to 34, and the worst offset after calibration was 0.44 mV (ff_hot sample 5, 0.43 mV in sample 6), where the CI run of commit 4d8d96d gave 0.54 mV. Half of the mean step at ff_hot is 0.53 mV. The draws on which a channel had kept 0.70 mV at ff_hot were made outside the project and were not rerun, and ``make mismatch`` was not rerun on the new DAC.

Bit 5's gate capacitors on the new arrangement (trim bench on the extracted core, ``signoff sim crossed/empac_crossed.toml trim --corner sf_cold,sf_hot -j 2``, with them on commit e181482 and without them on commit 19a3966). The trip points at codes 31 and 32 came out the same to the last bisection step, so the capacitors were removed.

.. list-table::
   :header-rows: 1

   * - Bit 5 gate capacitors
     - sf_cold step over mean
     - sf_cold mean step (mV)
     - sf_cold range (mV)
     - sf_hot step over mean
     - sf_hot mean step (mV)
     - sf_hot range (mV)
   * - two nfet w=5 l=7
     - 0.965
     - 0.911
     - 28.54
     - 0.969
     - 1.043
     - 32.75
   * - none
     - 0.965
     - 0.911
     - 28.54
     - 0.969
     - 1.043
     - 32.75

With the DAC as the schematic of commit e181482 and the preamp and latch extracted (a configuration written for this run only, not kept), the same bench gave 0.971 at sf_cold and 0.958 at sf_hot, so the drawn DAC no longer adds to the step.

The channel still works at tt on the extracted core of commit 19a3966. Classify (``signoff sim signoff/empac.toml classify --corner tt``) gives 0 errors, calibration in 43 cycles ending at code 31, and 78.12 uW, where CI on commit 4d8d96d gave 78.1 uW, so the power is unchanged. Delay (``signoff sim signoff/empac.toml delay --corner tt``) gives 1.35 ns at 0 C and 1.37 ns at 70 C. The other corners of these two benches were not run.

Hand-run operating points aborted
   A DC operating point of the DAC, run by hand with ``ngspice -b`` on a deck copied from a signoff run folder, aborted at every point with "no such parameter on this device", while signoff ran the same deck. The hand run lacked the start-up file that signoff writes into each run's ``spice/`` folder (it sets ``ngbehavior=hsa`` and ``ng_nomodcheck``, among others). Pointing ``SPICE_USERINIT_DIR`` at that folder fixed it. Which of its lines matters was not isolated.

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

Crossed corners
---------------

``make crossed`` runs trim, delay, noise and classify at eight crossed corners (``crossed/empac_crossed.toml``), with the passives at the extreme opposite to the transistors, and prints a table. ``signoff sim`` judges the power row at every corner that it is given, while the specification sets power at tt alone, so the target takes its verdict from the table and from signoff's verdicts on every other row, and prints power as a figure. It fails when a figure is missing, a figure misses its row, or signoff finds any row but power not met.

The table below is from ``make crossed JOBS=5`` on commit 6b49e51 (extracted preamp, latch and the trim DAC with its steering below the cascodes). It took 2,518 s of user CPU and 8 minutes 43 seconds of wall time, and ended without an error. Classify found 0 errors and 43 calibration cycles at every crossed corner.

.. list-table:: The crossed corners on the extracted core: trim range and steps before calibration, classify after calibration at code 8
   :header-rows: 1

   * - Corner
     - Trim range (mV)
     - 31 to 32 step (mV)
     - Mean step (mV)
     - Step / mean
     - Delay, worse of 0 and 70 C (ns)
     - Noise (uVrms)
     - Power (uW)
   * - ff_cold (ff, 0 C, 1.62 V, R and C high)
     - 29.42
     - 0.908
     - 0.939
     - 0.97
     - 1.43
     - 379.9
     - 65.8
   * - ss_hot (ss, 70 C, 1.98 V, R and C low)
     - 30.48
     - 0.938
     - 0.972
     - 0.97
     - 1.37
     - 436.5
     - 91.0
   * - sf_cold (sf, 0 C, 1.62 V, R and C high)
     - 28.54
     - 0.879
     - 0.911
     - 0.96
     - 2.11
     - 380.5
     - 66.0
   * - sf_hot (sf, 70 C, 1.98 V, R and C low)
     - 32.75
     - 1.011
     - 1.043
     - 0.97
     - 1.17
     - 448.1
     - 86.8
   * - fs_cold (fs, 0 C, 1.62 V, R and C high)
     - 27.20
     - 0.835
     - 0.868
     - 0.96
     - 1.71
     - 366.6
     - 69.2
   * - fs_hot (fs, 70 C, 1.98 V, R and C low)
     - 31.21
     - 0.967
     - 0.994
     - 0.97
     - 1.21
     - 427.1
     - 91.2
   * - ss_cold_rc_low (ss, 0 C, 1.62 V, R and C low)
     - 26.39
     - 0.820
     - 0.843
     - 0.97
     - 2.53
     - 369.2
     - 69.6
   * - ff_hot_rc_high (ff, 70 C, 1.98 V, R and C high)
     - 33.57
     - 1.040
     - 1.068
     - 0.97
     - 1.02
     - 443.4
     - 87.9

Every crossed corner keeps a trim range of at least 26.39 mV (ss_cold_rc_low), and every delay, noise and classify figure meets its row. The 31 to 32 step lies within 0.04 of the mean step at every crossing, where the run of commit adc5eb8 gave 1.44 at sf_cold and 1.24 at sf_hot. Power reaches 91.2 uW at fs_hot and 91.0 uW at ss_hot, both at 1.98 V and 70 C, as before. The specification sets its 90 uW at the typical corner alone, where the channel draws 78.1 uW, so this is printed and judges nothing.

The run of commit adc5eb8, with the cascodes above the switches and bit 5's gate capacitors, gave trim ranges 0.1 to 4.3 mV lower (28.43 mV at sf_hot, the largest change), delays within 0.04 ns and noise within 4.5 uVrms of these. It took 3,724 s of user CPU, 4 runs at a time, with the classify runs at the old step ceiling.

Drift of mismatched channels
----------------------------

The drift row runs 4 mismatch samples, which signoff places at tt. Each sample is calibrated at 37 C, and its trip point at code 8 is searched with the code held at 37, 0 and 70 C (CI run of commit adc5eb8, extracted core).

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Trip at 37 C (mV)
     - At 0 C (mV)
     - At 70 C (mV)
     - Drift (mV)
   * - 1
     - 35
     - -32.47
     - -32.53
     - -32.41
     - 0.06
   * - 2
     - 34
     - -31.72
     - -31.84
     - -31.59
     - 0.13
   * - 3
     - 28
     - -32.53
     - -32.22
     - -32.78
     - 0.31
   * - 4
     - 32
     - -31.78
     - -31.91
     - -31.66
     - 0.13

The worst drift is 0.31 mV against the stretch limit of 1 mV, so the trim current was not made to track the pair's gm. The samples ended at codes 28 to 35. The one below the middle code (28) drifts most, 0.31 mV, with the trip point falling as the temperature rises; the three above it (32, 34 and 35) drift 0.06 to 0.13 mV the other way. The run of commit a9cf274 drew other samples (codes 25 to 37) and showed the same pattern: 0.31 mV at codes 25 and 28, and 0.13 and 0.25 mV the other way at 32 and 37. The sign follows the side of the middle code on which the channel calibrated, as a trim current that follows temperature unlike the pair's gm would give. In the CI run of commit 4605128, with the new trim DAC and the shorter held-code runs, the four samples drifted 0.25, 0.0625, 0.1875 and 0.0625 mV.

Mismatch beyond the locked samples
----------------------------------

``make mismatch`` runs the trip bench on 16 samples at ss_cold and 16 at ff_hot with ``--seed 7``, a draw other than the locked one, on the extracted core. Its run on the tree of commit adc5eb8 took 6,113 s of user CPU, 4 runs at a time. Every figure is taken after calibration.

.. list-table::
   :header-rows: 1

   * - Corner
     - trip_error, worst of codes 0, 8 and 15 (mV)
     - offset_after_cal (mV)
     - Final trim codes
   * - ss_cold, 16 samples
     - 0.11 to 0.56 (sample 70009)
     - 0.05 to 0.49
     - 27 to 38
   * - ff_hot, 16 samples
     - 0.11 to 0.56
     - 0.03 to 0.50 (sample 70001)
     - 28 to 36

Every sample meets trip_error (2 mV) and the stretch row offset_after_cal (0.75 mV). The run of commit a9cf274, before bit 5's gate capacitors, gave at most 0.56 mV and 0.52 mV. The final codes stay within seven of the middle, so these samples do not test the ends of the trim range.

Calibration logic benches
-------------------------

The logic has three command benches in ``signoff/empac.toml``, each built from the tree in its own run folder, so that a planted fault in ``rtl/empac_cal.sv`` reaches it. Their rows sit at tt alone. The figures below come from ``make logic``, ``make reset`` and ``make flow`` (``signoff sim signoff/empac.toml NAME --corner tt --out build/NAME``) on commit c26c212, with the RTL unchanged.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figure
     - User CPU (s)
   * - logic
     - ``tb/empac_logic_tb.sv`` around the real-number model, Verilator 5.046
     - failures = 0
     - 27.7 (the Verilator build is most of it)
   * - reset
     - ``tb/empac_reset_tb.sv``, ten copies of empac_cal in Icarus
     - unknown_outputs = 0
     - 2.5
   * - flow
     - ``flow/run.sh``: ORFS on sky130hd, then OpenSTA on the final database, one corner at a time
     - route_violations = 0, slack_slow_ns = 0.7929, slack_fast_ns = 0.2384
     - 82.6 (and 11.1 system)

The model tests in ``tests/test_model.py`` build a small top (``tb/empac_model_top.sv``) once a pytest run and add about 11 s of user CPU to ``make test``.

Bit steps of the logic bench
   The bench types in the trim bench's trip points at tt on the extracted core (``signoff sim signoff/empac.toml trim --corner tt``, commit a2986ba, before calibration): 29.275, 0.1831, -0.71045 and -29.861 mV at trim codes 0, 31, 32 and 63, a trim range of 29.275 mV. Bits 0 to 4 are taken as binary multiples of a unit, and the unit (0.9394 mV) and bit 5 (30.0148 mV) are solved from the mean step and the 31 to 32 step. The half unit is half a unit (0.4697 mV). With these steps the nominal offset that the trim bench implies is 0.03 to 0.06 mV, close to its own offset_before_cal of 0.04 mV. The model tests use the same figures.

Expected codes
   Each expected code is found by a linear search over the 64 codes, outside the logic: the highest code whose decision level in calibration (half unit on the no-spike side) is not above zero, or code 0. For codes inside the range the residual after calibration then lies within half a unit. With the tt steps, +10 and -10 mV end at codes 21 and 42; the review's even 0.8 mV unit gives 19 and 44, and a model test checks both. Offsets of +-30 mV lie beyond the tt range by 0.2 mV once the half unit is counted, so they end at codes 0 and 63, as do +-45 mV.

.. list-table:: Logic bench cases (commit c26c212, model, noise-free)
   :header-rows: 1

   * - Case
     - Final code (expected)
     - Cycles from release
   * - offset +10 mV, -10 mV
     - 21 (21), 42 (42)
     - 43
   * - offset +30 mV, -30 mV
     - 0 (0), 63 (63)
     - 43
   * - offset +0.05 mV, -0.3 mV, 0
     - 31 (31), 32 (32), 31 (31)
     - 43
   * - offset +45 mV, -45 mV (beyond the range)
     - 0 (0), 63 (63)
     - 43
   * - reset pulse of 100 ns at cycle 20, then -10 mV
     - 42 (42)
     - 43
   * - reset held through five cycles, then +4 mV
     - 27 (27)
     - 43
   * - clock stopped 30 cycles low and 30 cycles high, -7.3 mV
     - 39 (39)
     - 43
   * - release 1 ns before a falling edge, +2.5 mV
     - 29 (29)
     - 43
   * - split votes, 4 or 3 spikes in 7 a bit
     - 21 (21), 42 (42)
     - 43

Every case also checks the reset values at once after rst_n falls, that cal falls with done, that trim and done hold for eight cycles after done, the model's trip_error at code 8 against the computed residual, and the decision 3 mV either side of the tap at code 8. Every wait is bounded at 200 cycles.

Vote counts of the reset test
   The RTL takes any VOTES of 1 or more. The test covers the odd counts from 1 to 19, because an even count lets a tie keep the bit, and 21 votes take 6 x 21 + 1 = 127 cycles, past the specification's 120. It asserts reset with clk, spike and rst_n unknown, moves clk from 1 to x and from 0 to z in reset, releases reset 0.1 ns before, at, and 0.1 ns after a falling edge with spike unknown until the first rising edge, and resets once during the search. It samples all 80 output bits 10 ns after every edge (938 samples) and stops with an error if a design does not finish within 200 cycles or leaves reset at other values. With the reset of ``spikes`` removed from a copy of the RTL it counted 2,130 unknown bits.

Flow
   ``flow/config.mk`` runs the stock ORFS flow on sky130hd with CORNERS = slow fast, the kit's ss_100C_1v60 and ff_n40C_1v95 libraries (they bracket 1.62 to 1.98 V and 0 to 70 C), a hold margin of 0.1 ns, and the repair after the clock tree moved to ``flow/post_cts.tcl`` so that it sees the SDC again. ``flow/empac_cal.sdc`` holds the 1 MHz clock, spike arriving 1 to 10 ns after the rising edge, 400 ns of the half cycle left to the trim DAC after the falling edge, rst_n as a false path (the first falling edge after release only arms the search), and the 5% derate (early 0.95, late 1.05). The figures are read by ``empac/flow.py`` from the router's metrics and DRC report and from OpenSTA run by ``flow/slack.tcl`` on ``6_final.odb`` with OpenRCX parasitics and one library loaded at a time.

   The worst hold paths are register to register on the falling edge: 0.79 ns at slow and 0.24 ns at fast. The worst setup path is a trim output against its 400 ns budget (97.9 and 99.3 ns). The flow's own multi-corner report gives 0.253 ns of hold slack, 15 ps from the one-corner figure at fast. Without the derate the fast corner's hold slack is 0.254 ns, so the derate is applied. The router ended with 0 violations after 14 in its first iteration, and no antenna violation.

Planted logic fault
   ``tests/faults/majority_threshold_off_by_one.patch`` takes the majority as (VOTES + 1) / 2 and keeps the "greater than" comparison, so a bit is cleared only after 5 spikes in 7. Decisions that agree give the same codes, and every noise-free offset case still passes. Applied with ``patch -p1`` to a copy of commit 6cf5717, ``signoff sim signoff/empac.toml logic --corner tt`` gave failures = 2 and missed logic_bench: both split-vote cases ended at code 63 against 21 and 42 (35.0 s of user CPU). The faults check of ``signoff run signoff/empac.toml --only faults`` was also started. Its planted run of logic_bench alone gave 2 (at most 0) in 33 s, but with ``--only faults`` its clean reference run had no row filter and started every bench of the configuration, trip runs first, so it was stopped after about a minute and the check gave no verdict. In the whole ``signoff run`` of commit 4d8d96d the faults check reran only the planted rows: it caught this fault by logic_bench (2 failures) and the ladder fault by model_agreement, in 161 s of wall time for the two.

Failures and fixes of the logic benches
   * The first logic bench counted 44 cycles where the logic takes 43. Its wait woke at the falling edge before the logic's non-blocking update of done, and waited one edge more. Every check now samples 1 ns after the edge.
   * With noise-free decisions all 7 votes of a bit agree, so the first cases could not see the majority rule at all, and the off-by-one majority passed them. The split-vote cases move the model's offset before each decision, so that each bit gets 4 or 3 spikes in 7.
   * ``before`` and ``design`` are SystemVerilog keywords and stopped Verilator and Icarus as names of a variable and a generate block.
   * The flow's antenna report is empty when no net breaks the rule, so the first reader failed on a clean run. The antenna count now comes from the router's metrics, and the DRC report must list as many violations as the metrics count.

Noise after calibration
   The model first added its noise draw to every decision, after calibration too, while its own comment and the architecture put v_n in the calibration votes only. With noise_rms at 1 mV, seed 5 and v_sig 0.5 mV above the noise-free trip point at code 8 (tt steps above), 64 of 200 decisions after calibration were spikes, where a model with noise in the votes alone gives none. trip_point and trip_error are noise-free, so neither model row moved. Commit 3b3ec9b draws the noise only while cal is high.

Model bench
-----------

The model bench (``signoff/empac.toml``, bench ``model``) is one command, ``python3 -m empac.model``, that signoff runs at each corner with the ladder, cal switch, preamp, latch and trim DAC in ``$SIGNOFF_NETLIST`` (the drawn three as Magic extracts them, the ladder and cal switch as schematics). ``$SIGNOFF_HEADER`` holds the corner's model files, ``.temp``, ``vdd`` and ``reltol=1e-4``. The netlist holds those five cells only, so the bench copies ``sky130_fd_sc_hd__buf_2`` from the kit's standard-cell library into its run folder, and it writes the channel's own subcircuits (top, comparator, amplifier) from ``spice/empac.spice`` and ``spice/comparator.spice`` at every run. It runs three ngspice decks side by side and then the Verilator model.

* Split core (``core/core.sp``). The ladder and the comparator in one transient, with sig moved by bisection at each clock edge as in the trim bench. The half-unit source follows cal, and cal also shorts both inputs, so this deck takes a copy of the comparator in which the trim DAC's cal line has a kit buffer of its own; the switch stays in use. Ten searches to 0.02 mV or finer: code 31 and 32, code 31 with the half unit on the no-spike side, codes 30, 29, 27, 23 and 15 for bits 0 to 4, and code 31 at ladder codes 8 and 15. Bit 5 follows from the measured 31 to 32 step, so the six steps add up to it. Each window is centred on a value predicted from the searches before it, and a search that ends at the edge of its window fails the run.
* Channel (``channel/channel.sp``). The whole channel with the d_cosim logic, as in the trip bench, at code 8 from power-up: calibration, then eight decisions of bisection in a +-2.56 mV window about the ideal tap, and the final trim code.
* Amplifier (``amplifier/amplifier.sp``). Operating point, gain at 1 kHz and ``.noise`` of the amplifier at code 32, gates driven through 100 Ohm as in the noise bench.

The model's terms come from these runs as follows.

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - s_0 to s_5, s_h
     - Split core, as above.
   * - v_os, nominal
     - Trip point at code 31 less the measured tap at code 0 and the model's trim term at code 31. This is the channel's offset before calibration, and the agreement case uses it.
   * - cm_shift(k)
     - Trip point less the measured tap at codes 8 and 15, against the same at code 0, interpolated linearly over the codes.
   * - tap_error(k)
     - Design values: 16 segments of the kit's res_high_po at w=1.41 l=20.5, with body and head resistance at the kit's nominal sheet resistance at every corner (5.0 kOhm), segment sigma from its matching constants for body and head, and the drop of the string current in the 100 Ohm vcm and vrefn sources. Nothing of the simulated ladder enters it. At ss_cold the kit's segments are about 14% higher, which would lower the modelled drop by about 0.01 mV.
   * - sigma of v_os
     - Threshold mismatch of every pair finger, load, latch input finger and cross-coupled latch nfet in the netlist, with the kit's matching constants (``models_global.spice``) and the nfet_01v8 size factor. A pair finger counts by its share of its side's gm, a load by its gm over the pair gm on its output, the latch pair by equal shares over the preamplifier's gain. The kit's continuous models draw the threshold alone. The latch's cross-coupled nfets count as the latch pair does, at 0.23 of their threshold (see Offset spread before calibration below).
   * - unit and half-unit sigma
     - gm/ID of the DAC's unit devices at the operating point times the unit's threshold sigma (w=2 l=16); the half unit is two units in series and counts as one unit of twice the length.
   * - v_n
     - The .noise estimate (an estimate, 1 kHz to 1 GHz) plus sqrt(2kT/C) of the two 0.5 pF input capacitors.

The Verilator bench (``model/empac_model_bench.sv``, built by ``make model``) reads these values from a file, calibrates draw 0 without mismatch or noise (the agreement case) and then 1000 draws, each with v_os, every unit source, the half unit and every ladder segment drawn with ``$dist_normal`` in nanovolts or parts per million, and noise in the votes. It writes the trip error after calibration of every code. The bench writes ``model_errors.csv`` (draws 1 to 1000, 16 codes) and ``model_codes.csv`` (the agreement case) in its run folder; every figure in both files is taken after calibration.

Results at the locked corners (``signoff sim signoff/empac.toml model --corner CORNER``, one corner at a time, on the tree that added the bench; transistor figures on the extracted core with the schematic ladder and cal switch). Every error and trip point is after calibration; the offset is before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trip_error_mv, model, 1000 draws, 16 codes (limit 2 mV)
     - 1.051
     - 0.936
     - 1.078
   * - Yield within 2 mV, model
     - 100%
     - 100%
     - 100%
   * - Residual sigma, model, all draws and codes (mV)
     - 0.327
     - 0.298
     - 0.369
   * - Trip point at code 8, model agreement case (mV from vcm)
     - -32.201
     - -32.246
     - -32.269
   * - Trip point at code 8, calibrated channel (mV from vcm)
     - -32.19
     - -32.23
     - -32.25
   * - Final code, model / channel
     - 31 / 31
     - 31 / 31
     - 31 / 31
   * - agreement_mv (limit 0.5 mV)
     - 0.011
     - 0.016
     - 0.019
   * - Model error at codes 0, 8, 15 (mV)
     - 0.270, 0.201, 0.111
     - 0.316, 0.246, 0.176
     - 0.339, 0.269, 0.200
   * - v_os before calibration, nominal (mV)
     - +0.062
     - +0.027
     - +0.008
   * - sigma of v_os before calibration (pair, loads, latch) (mV)
     - 1.88 (1.04, 0.98, 1.22)
     - 1.89 (1.04, 0.98, 1.24)
     - 1.88 (1.04, 0.97, 1.22)
   * - Steps s_0 to s_5 (mV)
     - 0.90, 1.79, 3.61, 7.25, 14.63, 29.09
     - 0.78, 1.55, 3.13, 6.27, 12.67, 25.27
     - 1.02, 2.03, 4.09, 8.19, 16.53, 32.87
   * - Half unit s_h, 31 to 32 step (mV)
     - 0.405, 0.91
     - 0.345, 0.87
     - 0.475, 1.01
   * - cm_shift at codes 8 and 15 (mV)
     - -0.01, +0.01
     - -0.01, -0.01
     - -0.01, -0.01
   * - Unit current sigma (gm/ID)
     - 0.98% (15.2 /V)
     - 1.05% (16.4 /V)
     - 0.92% (14.3 /V)
   * - Noise estimate, model noise (uVrms)
     - 409, 429
     - 370, 390
     - 441, 462
   * - Preamplifier gain
     - 2.57
     - 2.55
     - 2.58
   * - User CPU of the run (s)
     - 247
     - 260
     - 251

That tree's model drew noise in every decision. Commit 3b3ec9b limits the noise to the calibration votes, as the model's equation intends. No trip point moves, but every later draw meets another part of the seeded noise sequence, so the CI run of commit 4d8d96d found other worst draws: trip_error_mv of 1.159, 0.978 and 1.256 mV and residual sigma of 0.335, 0.300 and 0.373 mV at tt, ss_cold and ff_hot, 100% within 2 mV. Every other figure of the table was the same in that run.

The segment sigma is 0.43% at every corner. The CPU time is that of ``/usr/bin/time`` around ``signoff sim``, so it includes signoff's own extraction of the three drawn cells. Within it the split core took 142 s and the channel 120 s at tt when run alone; the Verilator bench takes under a second for 1000 draws. The three decks run side by side, so a run takes about 150 s of wall time on three cores. The bench's ``minutes`` is 20, about four times its CPU time.

The model's errors at codes 0, 8 and 15 fall by 0.16 mV from code 0 to code 15 at tt, about as the trip bench's did (-0.3375, -32.263 and -60.188 mV at tt, an earlier run recorded under Simulation cost). Almost all of that slope is the ladder's source drop (-0.08 mV at code 0, +0.07 mV at code 15); the measured common-mode shift is within one step of the search (0.01 mV) at both codes. Every corner calibrated to code 31 in the model and in the channel. The nominal offset lies 0.28 to 0.32 mV above the offset at which the search would end at 32 instead (v_os = -0.25 to -0.27 mV), so an error of a tenth of that in the model's offset or steps would not move the final code. The residual after calibration is at most half a step plus the tap terms and noise, so the worst draw stays near 1 mV.

``make model-draws`` runs the same bench with 10,000 draws at each locked corner (``model/empac_model_records.toml``). Its run on the tree that added the bench, before commit 3b3ec9b, took 855 s of user CPU for the three corners, one at a time. The transistor runs are the CI bench's own, so the nominal figures and the agreement are the same as above. Every error is after calibration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst trip error, 16 codes (mV)
     - 99.9th percentile of a draw's worst code (mV)
     - Residual sigma (mV)
     - Yield within 2 mV
     - Final codes
   * - tt
     - 1.184
     - 1.003
     - 0.330
     - 100%
     - 22 to 40
   * - ss_cold
     - 1.107
     - 0.923
     - 0.297
     - 100%
     - 21 to 41
   * - ff_hot
     - 1.310
     - 1.152
     - 0.369
     - 100%
     - 23 to 39

No draw of the 30,000 comes within 0.69 mV of the limit. At ff_hot the ten worst draws each end one code from the code that a noise-free search of the same draw gives, with about a step of residual: noise on the votes turned a decision taken close to its boundary, at bit 0, 1 or 5. Of all 10,000 draws at ff_hot, 1,664 end on another code than the noise-free search.

``make model-codes`` searches the calibrated channel at all 16 codes (eight decisions a code, 0.02 mV) and compares each with the model's agreement case. At tt, on the tree that added the bench, it took 661 s of user CPU. The channel calibrated to code 31, as the model did, and its error after calibration ran from -0.27 mV at code 0 to -0.11 mV at code 15 in steps of 0.01 to 0.02 mV. The model's errors from ``model_codes.csv`` (-0.270 to -0.111 mV) agree with the channel's within 0.019 mV at every code (0.0003 mV at code 0, 0.011 mV at code 8, 0.019 mV at code 7, 0.0009 mV at code 15), so the tap and common-mode terms hold across the ladder and not at code 8 alone.

The same target at ss_cold and ff_hot (1,124 s of user CPU for the two) also ended at code 31 in the channel and the model. The worst agreement over the 16 codes was 0.028 mV at ss_cold (code 2) and 0.040 mV at ff_hot (code 14). The channel's errors after calibration ran from 0.29 mV (code 0) to 0.17 mV (code 15) at ss_cold and from 0.33 mV to 0.17 mV at ff_hot.

Failures met while building the model bench:

Half unit tied to the input switch
   The first plan for the bench measured s_h on the comparator itself, but its cal pin moves the half unit and shorts both inputs to vcm at once, so no input can be searched with the half unit on the no-spike side. The core deck now uses a copy of the comparator, made from ``spice/comparator.spice`` at each run, whose trim DAC takes cal from a buffer of its own.

Kit buffers missing from a command bench's netlist
   ``$SIGNOFF_NETLIST`` of a command bench holds the cells listed in its ``cell`` key and nothing else, and ``sky130_fd_sc_hd__buf_2`` cannot be listed there (signoff looks for its schematic under ``spice/``). The bench copies the buffer's subcircuit from the kit's standard-cell SPICE file into its run folder.

Vectors printed with their plot
   The first tt run failed to read the tap at code 0: a vector made with ``let`` before the transient lives in the ``const`` plot, and ngspice prints it as ``const.tap0``. The bench's reader accepts a plot prefix.

Messages inside printed lines
   ngspice writes its gmin-stepping notes to stderr unbuffered and its printed values to stdout buffered, and with both in one file a note split ``gm75 = ...`` in two. The bench keeps stderr in a file of its own and checks both for errors.

Reserved word in the Verilator bench
   A parameter table named ``table`` stopped Verilator's lexer, because ``table`` opens a UDP table in Verilog. It is now named ``found``.

Planted fault
   ``tests/faults/ladder_segment_narrow.patch`` writes one ladder segment (XR5) at w=1 instead of 1.41. The model's taps come from the design values, so the model does not follow it. The model bench was run on a patched copy of the tree that added the bench (``signoff sim signoff/empac.toml model --corner CORNER`` in the copy) at each locked corner. It missed model_agreement at every corner: 0.767 mV at tt (channel -32.97 mV, model -32.20 mV), 0.762 mV at ss_cold (-33.01 against -32.25 mV) and 0.778 mV at ff_hot (-33.05 against -32.27 mV), all at code 31, against the limit of 0.5 mV. The channel's error at code 8 is then 0.97 to 1.05 mV, inside the trip row's 2 mV, so only the agreement row catches this slip. The faults check of ``signoff run`` in the CI run of commit 4d8d96d planted the same patch and caught it by model_agreement at 0.762 to 0.778 mV over the three corners.

Offset spread before calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model draws v_os with the sigma above, and ``make offset-spread`` checks that sigma against the extracted core. It runs the trim sweep deck with ``sweep_code=32``, which searches trim code 32 alone (13 decisions over +-60 mV, a last bracket of 0.015 mV), on mismatch samples at tt. signoff gives the mean and the sample standard deviation of the trip point (rows ``offset_mean_before_cal`` and ``offset_sigma_before_cal`` in ``model/empac_model_records.toml``), and ``python3 -m empac.spread`` adds the 95% interval of the sigma from the chi-square distribution with n - 1 degrees of freedom. The trim term at code 32 moves the mean only. The unit sources' own mismatch adds about 0.07 mV (63.5 units of 0.98% of a 0.90 mV step) and is left in. Every figure in this part is before calibration.

Both runs used seed 11 (samples 110001 on) and ``-j 2`` at tt, with the trim DAC of commit 7a09e2a, which this branch leaves unchanged. CPU is user time from ``/usr/bin/time`` around ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - 95% interval of sigma (mV)
     - User CPU (s)
   * - ``signoff sim model/empac_model_records.toml offset_spread --corner tt --samples 32 --seed 11 -j 2``
     - 0abe2b2
     - 32
     - -0.830
     - 2.400
     - 1.924 to 3.190
     - 629
   * - ``make offset-spread JOBS=2``
     - 9fb08a9
     - 128
     - -0.730
     - 2.202
     - 1.961 to 2.511
     - 2,662

The first 32 samples of the longer run gave the trip points of the short run to the last printed digit. Over the 128 samples the trip point runs from -7.71 to +4.56 mV, with a skew of -0.27 and an excess kurtosis of +0.23, within what 128 normal samples give, so we take the chi-square interval as it stands. The nominal core gives -0.710 mV at code 32, within one standard error (0.19 mV) of the mean.

The model's sigma has no sampling spread of its own. Before this change it was 1.88 mV at tt (pair 1.04, loads 0.98, latch 1.22 over the gain of 2.57), and 95% of sample sigmas of a true 1.88 mV would fall between 1.41 and 2.35 mV for 32 samples, or between 1.65 and 2.11 mV for 128. Both runs put 1.88 mV below their interval, the short one only just (1.924 mV), and the 128-sample sigma of 2.20 mV lies above the model's 2.11 mV. The gap is shown at the 95% level, so we added the missing term.

Weight of the cross-coupled pair
   The cross-coupled nfets turn on once node_a or node_b has fallen about a threshold below their gates, so a threshold error of theirs stands against the difference that the latch pair has built up on those nodes, which is the latch input times the pair's gain while it integrates. We measured that weight rather than estimate the gain. The nominal extracted core was searched at code 32 with one device's threshold raised by 10 mV (``alter @m.xcore.xamp.xlatch.x33.msky130_fd_pr__nfet_01v8[delvto] = 0.01`` and the like). The kit applies its own mismatch draw through the same delvto, which is 0 at tt without mismatch. The decks were copies of one sample's ``run.sp`` with ``MC_MM_SWITCH=0``, run by hand with ngspice at 18 to 26 s of user CPU each, and are not in the tree.

.. list-table::
   :header-rows: 1

   * - Threshold raised by 10 mV
     - Trip point at code 32 (mV)
     - Shift (mV)
     - Model's shift (mV)
   * - none
     - -0.710
     -
     -
   * - XMcross_na (X33 of the extraction, gate latch_b)
     - +0.198
     - +0.908
     - 0.895 with the weight below
   * - XMcross_nb (X24, gate latch_a)
     - -1.633
     - -0.923
     - 0.895 with the weight below
   * - XMcross_pa (X36)
     - -0.652
     - +0.059
     - not counted
   * - one of 4 latch input fingers (X8, gate outp)
     - +0.286
     - +0.996
     - 0.973
   * - one of 8 preamp pair fingers (X1, gate inp)
     - +0.403
     - +1.113
     - 1.25

The cross nfets move the input by 0.0915 of their threshold. That is 0.23 of it at the latch input, whether taken against a whole side of the latch pair (4 x 0.0996 = 0.398) or multiplied by the gain of 2.57 (0.235). The latch netlist's comment had assumed 0.15, and now gives the measured weight. The cross pfets weigh 0.006 and stay out (about 0.13 mV for the pair at their 15 mV sigma). The latch finger agrees with the model within 3%. The pair finger moves 11% less than its share of its side's gm, which we have not looked into. If that holds for every finger, the pair term is about 0.1 mV high.

What changed in the model (commit 53c57a3):

* ``probes`` finds the role ``cross``: an nfet_01v8 of the latch with its gate on latch_a or latch_b and its channel between the other of the two and node_a or node_b, in either order, as Magic may write the source first.
* ``offset_sigma`` counts the cross nfets as it counts the latch pair, with equal shares on each side, times ``CROSS_WEIGHT`` (0.23) over the preamplifier's gain. A side with no device fails the bench.
* The model bench prints ``cross_sigma_before_cal_mv`` beside the other parts, and ``tests/test_model_bench.py`` tests the new role on the latch netlist (with the source written first too) and the new term.

The model bench at tt on commit 9d2d1e4 (``signoff sim signoff/empac.toml model --corner tt``, 344 s of user CPU with other work on the machine) gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (CI run of commit 4d8d96d)
     - After
   * - sigma of v_os before calibration (mV)
     - 1.88
     - 1.984
   * - parts: pair, loads, latch, cross (mV)
     - 1.04, 0.98, 1.22, none
     - 1.040, 0.977, 1.224, 0.635
   * - trip_error_mv, model, after calibration (limit 2 mV)
     - 1.159
     - 1.138
   * - residual sigma after calibration (mV)
     - 0.335
     - 0.334
   * - yield within 2 mV
     - 100%
     - 100%
   * - agreement_mv, after calibration (limit 0.5 mV)
     - 0.011
     - 0.011

The transistor figures of that run (steps, half unit, nominal offset of +0.062 mV, gain 2.574, noise 409 uVrms) are those of the table above, since only the sigma of the draw moved. The new sigma of 1.984 mV lies inside the 128-sample interval (1.961 to 2.511 mV), and 95% of 128-sample sigmas of a true 1.984 mV would fall between 1.74 and 2.23 mV, which holds the measured 2.20 mV. The remaining difference, about 0.96 mV in quadrature at the point estimate, is therefore not shown. The model bench was not rerun at ss_cold or ff_hot, and the spread was measured at tt alone.

Time-multiplexed mode
---------------------

The mode adds the input mux (``spice/input_mux.spice``), the top ``spice/empac32.spice`` with 16 kit buffers on code, sel and group, and the scan logic (``rtl/empac_scan.sv``, joined with the unchanged ``empac_cal`` in ``rtl/empac_logic.sv``). The classify bench now runs ``empac32`` with ``empac_logic`` in d_cosim, and goes on after its 64 single-channel samples with the code file written, two frames of 32 channels, one wrap decision and two searches of channel 1's trip point with two channels active. One calibration serves it all.

Price of the longer classify run
   Before the rest was built around it, the first cut of the bench ran at tt on a working copy of the merged first cuts (mux, top, logic and bench, not yet committed), with other runs on the machine: 453 s of user CPU, where the single-channel classify run of commit 4605128 took 212 s at tt. The run is 223 us long against 117 us, and the netlist adds 96 mux devices and 96 buffer devices. Three corners therefore add about 750 s to a ``.ci/run`` that took 5,165 s alone, against the landed tree's 9,577 to 10,115 s. The run at three corners on commit 06d3c05 (``signoff sim signoff/empac.toml classify --corner ss_cold,tt,ff_hot -j 3``) took 1,345 s of user CPU in all.

Bench schedule
   The scan selects channels by the same rule in the bench's generator (``empac/stimulus.py``, ``scan_schedule``) as in the logic, and the measurement fails unless the select and code lines at every decision are those of the schedule. The writes of the 32 codes fall in the cycles of the single-channel samples, since only channel 0 is active then, so they cost no cycles. The codes are each of the 16 codes twice, with neighbours at least five codes apart, wrap included.

Aggressor written over a victim
   The first pattern gave channel 31 an aggressor's level in frame 1. The aggressor before each victim was set by edge, and channel 0's victim decision that opens frame 2 follows channel 31's victim decision of frame 1, so that victim level was overwritten. A test of the pattern found it before any run: every victim must sit 3 mV from its own tap. Aggressor levels are now set only where the decision before is not itself a victim. The wrap decision after frame 2 still follows channel 31 as an aggressor.

Ladder tap settling at ss_cold (tdm_crosstalk)
   * Attempt 1, commit 2d62489, tree gates w=1: tdm_crosstalk was 0.356 mV at ss_cold against 0.1 mV, with channel 1's trip point at -32.497 mV after channel 0 at code 15 and -32.141 mV after code 0. tt and ff_hot gave 0.019 and 0 mV. The input had settled within 0.005 mV at every decision, but the tap at inp settled with a time constant of about 87 ns at ss_cold and was still 0.23 mV off at the decision. The body effect leaves the tree's lvt gates little overdrive at mid-rail at 1.62 V, and the tap drives the cal switch's 0.5 pF and the preamp's gates, about 0.8 pF in all. A deck of the ladder alone into 0.8 pF at ss_cold gave 0.14 mV left 500 ns after a 28 mV step with w=1 gates, and 0.0004 mV with w=4.
   * Attempt 2, commit 06d3c05, tree gates w=4 (nfet and pfet): tdm_crosstalk 0 mV at ss_cold and tt and 0.019 mV (one step of the search) at ff_hot, and the tap is within 0.073 to 0.091 mV of its ideal level at every decision, most of it the string current's drop in the 100 Ohm sources at the codes far from 8. With the wider gates the tap at code 8 during the single-channel samples of the same runs lies within 0.0004 mV of vcm - 32 mV at every corner, so the off gates' leakage stays far inside the ladder's 0.15 mV budget.

Mux gates
   With the cal switch's sizes (pfet w=2) a rising 0.9 V step between channels took 93 ns to settle to 0.05 mV at ss_cold, because near vcm + 0.45 V the pfets carry the step alone. The mux pfets are w=4, which settles it in 66 ns and makes the kick about 8% larger (mux bench, ``make mux``, on the schematic mux with the extracted preamp, trim DAC and latch). An earlier version of that bench loaded the mux with the preamp alone, whose far output drifted without the trim DAC and stretched settling to 131 ns at tt, so the bench loads the mux with the whole comparator.

Kick into the recording channel
   The plan expected the first step at the newly selected channel's node to be about a quarter of the difference between the two channels. The mux bench gave 27 to 54%, because the gates are 2 to 5 kOhm in all rather than 6 kOhm and the source node has almost no capacitance of its own. The classify bench prints the worst kick at each corner (``kick_peak_mv``, ``kick_settle_ns``); it gates nothing.

Model split
   The logic bench needs the model's equation with 32 signal levels and the scan's code, so the equation moved into ``empac_comparator_model`` and ``empac_model`` wraps ``empac_cal`` around it as before. The model bench's output files were identical before and after on 200 draws.

Port name
   ``event`` is a reserved word in SystemVerilog, so the event output is ``event_valid``.

Scan logic and its benches
   The logic bench (``tb/empac_logic_tb.sv``) now runs 24 cases: the 15 calibration cases, and 9 through ``empac_logic`` with a model of 32 recording channels whose signal the bench picks from sel and group (select lines that are not one-hot give vcm + 0.45 V). The scan cases cover the code file written and read back with a pattern, one, two and 32 active channels, the count lowered below the channel in use and raised in mid-frame, a reset in mid-frame, events on crossings alone and none in the first frame. On branch commits before the merge (2d62489) it gave 0 failures, the reset test 0 unknown bits of 144 output bits, and the flow 1633 placed cells (219 flip-flops, 13,459 um2 of cells at 30% utilisation), no routing violation and 0.771 and 0.243 ns of hold slack at the slow and fast corners.
   The planted slip ``tests/faults/scan_wraps_one_late.patch`` (wrap only past last_channel) failed the logic bench with 168 failures in five cases. Three other slips were tried by hand on copies of the tree and each failed the bench: previous decisions reset to no spike, events on the falling crossing, and the code taken from the channel in use. They are not kept as patches, since one planted slip in the scan is what the plan asks for.

Cal switch layout
-----------------

The cal switch is drawn by ``layout/cal_switch.py``. The eight lvt switches sit in one row of nfets under one row of pfets, the inm side is the mirror image of the inp side about the axis between them, and the cal inverter sits on the axis. Each column pairs an nfet and a pfet with the same gate, so one met1 line takes cal or calb across the middle channel. The two 15.8 um MIM capacitors sit side by side below the switches, both placed from one cell in one orientation. inp and inm reach their top plates (met4) from a via3 at the foot of their risers, and each bottom plate (met3) reaches the vss rail through two met3 tabs. ``signoff run signoff/cal_switch.toml`` on commit 46e8472 passed DRC in both decks and LVS (12 devices and 8 ports), and gave the figures below from the extracted block.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - input_settle_ns (limit 400 ns)
     - 47.01
     - 140.84
     - 34.77
   * - after cal falls, sig 60 mV below vcm (ns)
     - 43.47
     - 132.58
     - 31.50
   * - after cal falls, sig 60 mV above vcm (ns)
     - 47.01
     - 140.84
     - 34.77
   * - after a 60 mV sig step with cal low (ns)
     - 34.94
     - 103.84
     - 26.48

The block is 33.85 by 29.73 um (1006.2 um2) with 74.97 fF of extracted wiring. inp is the slower input at every corner, because the ladder's tap at code 15 has about 5 kOhm of string and four tree gates behind it, against the 2 kOhm of sig. A sig step kicks inp by 3.6 to 3.8 mV through the preamplifier's shared tail, and that kick, not inm, sets the settling after a sig step.

vcm riser on one side
   The first drawing kept its risers in a table keyed by net, so vcm, which is its own mirror image, kept only the riser on the inm side. LVS passed, because the tracks join both sides, but ``signoff extract signoff/cal_switch.toml cal_switch`` on that drawing (not committed) gave inp 0.90 fF to vcm against 1.21 fF for inm, and 0.34 fF to calb against 0.26 fF. With a riser on each side, inp and inm now have the same extracted coupling to every net within 0.6 aF. The largest difference left is to calb (0.2618 against 0.2624 fF), from the inverter's single output riser beside the axis.

Top plate counted as wiring
   Magic's extraction counts the met4 top plate's overlap and edges over the met3 bottom plate as wiring beside the MIM device, so inp and inm each carry 24.1 fF to vss, 4.8% of the 0.5 pF and most of the block's wiring. The capm plate lies between them and is on the same net as the met4, so the extracted inputs are somewhat slower than the drawn ones and input_settle errs on the safe side. The plate's insets and via3 array follow the kit's Magic generator.

Channel with the extracted cal switch
   ``signoff sim signoff/empac.toml trip --corner tt`` on commit 46e8472, with the cal switch, preamp, trim DAC and latch as extracted by Magic, gave trip_error of at most 0.4125 mV (samples 2 and 8) and offset_after_cal of at most 0.3418 mV (sample 8), after calibration. The same run with the cal switch's schematic (without its former 3 fF wire loads) gave the same trip errors in all eight samples and offset_after_cal within 0.0001 mV of each, so the drawn switch leaves the channel's figures where they were.

Input mux layout
----------------

The mux is drawn by ``layout/input_mux.py`` as one row of nfets under one row of pfets, 82.36 um by 24.85 um (2046.6 um2 in LVS). The four groups stand side by side, each with its eight transmission gates in order and its group gate at the right end. The select and group lines run on met2 under the nfets, their complements above the pfets, and the twelve inverters sit at the left end. The first drawing passed both DRC decks and LVS (96 devices and 47 ports), so the schematic lost its estimated wire loads and ``signoff/empac.toml`` now simulates the extracted mux in every bench. The figures below come from ``signoff run signoff/input_mux.toml`` and ``signoff sim signoff/empac.toml classify --corner tt`` on commit 9547580, both on the extracted mux. The select-swap slip (``tests/faults/mux_select_swapped.patch``) was caught by LVS in the same ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Falling step (ns)
     - Rising step (ns)
     - mux_settle (limit 200 ns)
   * - tt
     - 19.8
     - 31.2
     - 31.2
   * - ss_cold
     - 24.2
     - 34.5
     - 34.5
   * - ff_hot
     - 18.0
     - 27.3
     - 27.3

Wiring load against the estimates
   Magic gives 473 fF of wiring in all, where the estimates summed to 241 fF. Counting each coupling capacitor at both of its nets, a group node carries 18.6 to 19.7 fF against the 5 fF estimated, out 14.8 fF against 5 fF, a select line or its complement 15.7 to 23.3 fF against 8 fF and a group line or its complement 8.3 to 18.4 fF against 3 fF. The inputs stay at 1.9 to 2.2 fF against 2 fF. The classify run at tt gave the same calibration (43 cycles, code 31), 0 errors in every classify and tdm row, tdm_crosstalk 0 mV, tdm_trip_error 0.347 mV, power 78.1 uW and tdm_power 79.4 uW, against 79.3 uW with the schematic mux in the CI run of commit 34c4a69. The run took 611 s of user CPU with other runs on the machine.

Kick settling stretched by a neighbour's move
   The classify bench's kick_settle_ns went from 28 ns at tt with the schematic mux (CI run of commit 34c4a69) to 101 ns with the extracted mux, while kick_peak_mv stayed near 215 mV. Two selections set it, channels 12 and 28. Both were within 0.7 mV of their sources 30 ns after selection, but 100 ns after the falling edge the source of the channel decided just before moves 0.45 V in 1 ns, and the node went 1.0 mV off for about a nanosecond. That source reaches the selected group node through its own gate, which is off, and the extraction puts 1.8 fF between each input and its group node. Most of that is the transmission gate's own source and drain strips, because a trial drawing with the links narrowed to the strips (not kept) still gave 1.69 fF. The figure gates nothing, and the input at every decision stays within 0.0017 mV of its source, so the drawing was left as it is.

Drawn threshold ladder
----------------------

The ladder (``layout/threshold_ladder.py``) is one row of 18 res_high_po segments, w=1.41 l=20.5, upright at a 1.89 um pitch from XR1 at the vcm end to XR16 at the vrefn end, with a dummy of the same size at each end whose two heads are tied to vss. The joints alternate between the bottom heads (odd taps) and the top heads (vcm, even taps and vrefn), and each tap drops on met3 to the input of its first-level gate. An even tap's drop crosses the body of the segment after it, so every other segment carries a met3 line on vss at the same place, and each body lies under exactly one met3 line. The 30 transmission gates stand in one row under the segments, nfets below and pfets above, two gates a pair mirrored about the pair's output at twice the segment pitch, so that each first-level input lies under its own tap. The second to fourth levels and then the eight code inverters continue the row to the right. The tree's nets run on met2 between the nfets and the pfets, and the code lines on met2 under the nfets and above the pfets. The segment widths sit in a table in the script, one line a segment.

Magic extracts the 1.41 um segments as ``sky130_fd_pr__res_high_po_1p41`` with l=20.5, and netgen matches them to the schematic's ``res_high_po`` and drops the two dummies (all three terminals on vss). Every channel bench now simulates the extracted ladder. Its wiring adds 367 fF in all, against 72 fF of estimated wire loads in the schematic. The largest signal nets are c0 and c0b (36 and 39 fF, 14 fF of it between the two) and the tree's inner nets (9 to 14 fF against 1 to 2 fF estimated), and the taps carry 6 to 9 fF. vth carries 4.9 fF besides the 0.8 pF of the cal switch and the preamplifier.

Figures from ``signoff run signoff/threshold_ladder.toml`` on commit 6bba3eb (extracted ladder), which ended SIGNOFF PASS with both DRC decks clean and LVS matched:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ladder_tap_error (limit 0.15 mV)
     - 0.079 mV
     - 0.072 mV
     - 0.091 mV
   * - area
     - 4088 um2 (78.3 by 52.2 um)
     -
     -
   * - wiring capacitance
     - 367 fF
     -
     -

The worst tap is code 0 at every corner, and almost all of it is the string current's drop in the 100 Ohm vcm source. Code 8 lies within 0.0001 mV of vcm - 32 mV.

``signoff sim signoff/empac.toml model`` on the same commit, with the ladder extracted, gave agreement_mv = 0.0094 mV at tt, 0.00053 mV at ss_cold and 0.00034 mV at ff_hot (final code 31 in model and channel at each corner). The CI run of commit 34c4a69 gave 0.009 mV at tt with the ladder as a schematic. ``signoff sim signoff/empac.toml classify --corner ss_cold`` on that commit met every classify row with the extracted ladder, among them tdm_crosstalk at 0 mV, and the tap lay within 0.073 mV of its ideal level at every decision. The other channel benches were not rerun with the extracted ladder.

Implants and a notch in the first drawing
   The first run of the configuration, on the working copy before commit 08ae719, failed DRC with three faults. The two pfets of a pair left 0.08 um between their psdm boxes (psdm.1, 0.38 um), the via pad on a pair's output bar left a 0.07 um notch of met1 beside the pfet drain strips above the bar (KLayout m1.2 and Magic met1.2), and via stacks at the head centres fell on 2.5 nm (OFFGRID). One psdm box now covers each pair's pfets, the output bar is as tall as a via pad, and the head centres are snapped to the 5 nm grid. LVS and ladder_tap_error passed in that first run.

Planted narrow segment
   ``tests/faults/ladder_segment_narrow.patch`` now narrows XR5 to w=1 in the schematic and in the script's table, and its fault entry rebuilds the layout, because the benches simulate the ladder's extraction and LVS does not compare resistor bodies. On a scratch copy of commit 6bba3eb with the patch applied and the layout rebuilt, ``signoff sim signoff/empac.toml model --corner tt`` gave agreement_mv = 0.788 mV against the 0.5 mV limit. The channel's trip point at code 8 moved from -32.350 to -33.130 mV, while the model's stayed at -32.342 mV (final code 31 in both). The ladder's own row also catches the slip, since ``signoff sim signoff/threshold_ladder.toml ladder_tap --corner tt`` on such a copy of commit 08ae719 gave ladder_tap_error = 1.12 mV at code 5. The ladder's configuration therefore plants the same patch against its own row, and ``signoff run signoff/threshold_ladder.toml`` on commit 6bba3eb saw it fail at every corner (1.106 to 1.136 mV).

Every block drawn
-----------------

With the ladder, cal switch and mux drawn, every bench simulates each block it holds as Magic extracts it. The kit buffers still come from the kit's netlist, and the wire loads between blocks in ``spice/comparator.spice``, ``spice/empac.spice`` and ``spice/empac32.spice`` stay estimates until the macro is assembled. The CI run of commit 7d78cfc (fresh clone, HOME unset, started together with the landed tree's run below) ended SIGNOFF PASS in every configuration, with 20 of 20 empac rows, 3 of 3 empac faults and the three new block configurations. Each channel row against the CI run of commit 34c4a69, where the ladder, cal switch and mux were schematics with estimated wire loads:

.. list-table::
   :header-rows: 1

   * - Row
     - Before (34c4a69)
     - Extracted blocks (7d78cfc)
   * - trip_error, after calibration
     - 0.56 mV (ff_hot sample 5)
     - 0.79 mV (ff_hot sample 8)
   * - offset_after_cal (stretch), after calibration
     - 0.47 mV (ff_hot sample 5)
     - 0.70 mV (ff_hot sample 8)
   * - trip_error_model, after calibration
     - 1.18 mV
     - 1.16 mV
   * - model_agreement, after calibration
     - 0.009 mV
     - 0.009 mV
   * - trim_range, before calibration
     - 26.37 mV
     - 26.37 mV
   * - cal_cycles, classify_typical, classify
     - 43 cycles, 0, 0
     - 43 cycles, 0, 0
   * - delay
     - 2.53 ns
     - 2.53 ns
   * - noise_estimate
     - 443 uVrms
     - 443 uVrms
   * - power
     - 78.1 uW
     - 78.1 uW
   * - drift (stretch), after calibration
     - 0.25 mV
     - 0.19 mV
   * - tdm_classify, tdm_events
     - 0, 0
     - 0, 0
   * - tdm_crosstalk, after calibration
     - 0.019 mV
     - 0.019 mV
   * - tdm_trip_error, after calibration
     - 0.48 mV
     - 0.48 mV
   * - tdm_power
     - 79.3 uW
     - 79.7 uW

The logic, reset and flow rows did not change. Of the other rows only tdm_power (0.4 uW) and trip_error_model (0.02 mV) moved, besides the trip and drift rows, whose samples are new draws (below). The classify bench's printed kick settling moved too (below).

New mismatch draws in the trip and drift samples
   The extracted ladder holds 18 resistors (the two dummies too) as the kit's ``res_high_po_1p41``, where the schematic has 16 ``res_high_po``, so the kit's mismatch draws fall differently on the devices after it, and every trip and drift sample became a new draw. We ran ``signoff sim signoff/empac.toml trip --corner ff_hot`` on copies of commit 7d78cfc with ``[[cell]]`` entries taken out. With the ladder and cal switch as schematics the worst offset after calibration was 0.47 mV at sample 5, as in the CI run of commit 34c4a69, and sample 8 gave 0.20 mV at code 31. The cal switch alone extracted gave every sample's offset to 0.0001 mV. The ladder alone extracted gave every sample the final code of the CI run of commit 7d78cfc, with each offset within one step of the trip search (0.075 mV) of it. In that draw ff_hot sample 8 ends calibration at code 31 with 0.70 mV left, 0.05 mV inside the stretch limit. Its seven votes at code 32 and its seven at code 31 were unanimous, so the search found the code where the decision turns in calibration, and the residual is larger than the half step of about 0.52 mV at ff_hot. The calibration's offset and the offset in use therefore differ there, or the channel's 31 to 32 step is wider than the mean step for that draw. We did not separate the two. ``make mismatch`` on commit 7d78cfc (16 more samples at ss_cold and at ff_hot, seed 7) gave trip_error of at most 0.64 mV and offset_after_cal of at most 0.58 mV (ff_hot, code 29), so residuals above the half step also occur away from the major carry.

Kick settling and a neighbour's step
   The classify bench's kick_settle_ns is 101 ns at every corner, where the schematic mux gave 58, 28 and 20 ns at ss_cold, tt and ff_hot. The mux notes above trace it to the bench's own stimulus: 100 ns after the falling edge the previous channel's source moves 0.45 V in 1 ns and reaches the selected node through the off gate's extracted coupling as a 1 mV blip of about 1 ns. The kick peaks (161, 215 and 254 mV) are within 6% of those with the schematic mux, and the input at every decision stays within 0.002 mV of its source.

Failed measures in the mux bench
   The mux bench (``benches/mux.sp``, outside CI) reused its measure names for each of the four steps between channels, so a measure that failed at one step would have kept the value of the step before. Each step's measures now carry the channel's number, and a step left undefined prints no figure. Its run at tt with the extracted mux (``signoff sim datasheet/empac_datasheet.toml mux --corner tt``, commit 72ae5b9) gave a settling time at inm of 54.6 ns, a kick of 384 mV and a kick settling time of 30.9 ns.

CPU of the drawn blocks
   The whole ``.ci/run`` of commit 7d78cfc and of the landed tree (commit 7a09e2a) ran side by side, in fresh clones under ``/tmp/sbs`` with a copy of ``shared/`` beside each, as ``env -u HOME CI=true /usr/bin/time bash .ci/run``, both started together on the otherwise idle machine (8 cores). Both passed with every configuration at SIGNOFF PASS.

   .. list-table::
      :header-rows: 1

      * - Tree
        - User CPU (s)
        - Wall time
        - Wall time of the empac rows (spec check)
      * - landed, commit 7a09e2a
        - 17,870
        - 64 min 40 s
        - 3,573 s
      * - this tree, commit 7d78cfc
        - 11,406
        - 61 min 17 s
        - 2,953 s

   The ratio is 0.64, so the budget holds. In the same kind of run the tree of commit 34c4a69 gave 0.58 (7,891 s against 13,666 s). Both trees took more CPU than in that run, because the two runs shared the cores more. The three block configurations cost 308 s of user CPU together when each ran alone afterwards on the same clone (``signoff run``: ladder 22 s, cal switch 118 s, mux 167 s), of which the row benches took 8, 99 and 119 s at three corners. No other cut was made in this change to pay for them. The rest of the growth is the larger extracted netlist in every whole-channel run. Scaled by the side-by-side ratio to the review's slower machine (0.64 of 25,582 s), the tree would take about 16,400 s there, about 137 minutes on 2 cores, which is over the 120-minute cut. As before, the next bench must come with a measured cut.

   The final code commit 0125cb6, which differs from 7d78cfc in the layout scripts' shared helpers (every GDS identical in KLayout's LayoutDiff) and in documents, then ran alone in a fresh clone in a folder from ``mktemp -d``, with HOME unset and the machine otherwise idle. It passed in 18 minutes 7 seconds of wall time and 5,280 s of user CPU, with 137 tests, every configuration at SIGNOFF PASS and every figure of the empac and block reports equal to that of the side-by-side run. Commit cf0ffae, which only refits the mux fault patch to the script's present line numbers, passed the same way in 19 minutes 10 seconds and 5,413 s, with the same figures and the fault caught by LVS. The tree of commit c73deb1 took 5,882 s alone the day before, and a single run on this machine varies by about 20%.

CI on two cores
---------------

CI is cut at 120 minutes, and a later machine may have two cores and run ngspice two to three times slower than this one. Here the aim is a fresh clone's ``.ci/run`` on two cores (``taskset -c 0,1``) whose wall time, scaled to the slowest machine measured, is under 80 minutes, without cutting a row, a sample, a corner or a resolution.

Baseline
   On the slowest machine measured (kit notes, CPU on the slowest machine), ``.ci/run`` of commit bea74ce took 53 minutes and 15,541 s of user CPU on eight cores with every configuration at SIGNOFF PASS. With its cores shared, signoff stopped classify at its 45-minute limit and the model bench at its 20-minute limit, and CI failed with every circuit sound. Restricted to two of its cores, the same ``.ci/run`` had not finished after 120 minutes: it was still in the channel configuration's planted faults after all 20 rows had passed, with six block configurations still to run, and a classify run took about 1,650 s there.

   The yardstick is the nominal trip run of commit bea74ce at tt, ``signoff sim signoff/empac.toml trip --corner tt --samples 0``, which took 162 to 165 s there. On this machine (8 cores) it took 196 s alone at 09:15, 178 and 168 s as two runs started together at 10:04, and 131 s alone at 11:08, all on the same day. The machine's speed therefore moves by half within a morning, and a wall time is scaled only by yardstick runs made around it. The 2-core runs below were scaled by yardstick runs made during them on a core that CI did not use.

Where the CPU goes
   A fresh clone of commit bea74ce ran ``.ci/run`` on this machine's eight cores with HOME unset: every configuration at SIGNOFF PASS, 40 minutes 55 seconds of wall time and 12,824 s of CPU (12,715 s user, 108 s system). For that run alone, ``ngspice``, ``magic``, ``netgen``, ``klayout``, ``verilator``, ``yosys``, ``openroad``, ``iverilog`` and ``vvp`` were found on PATH through a folder of one-line wrappers, outside the repository, that ran each under ``/usr/bin/time`` and wrote its CPU with its working folder, which is the run folder. The table gives that CPU (user and system) by configuration and bench; "fault" lines are the reruns inside the faults check. The flow starts OpenROAD and Yosys by their full paths, which the wrappers did not catch, so it was timed alone below, and the unattributed remainder is the flow, the tests' Python, the post scripts, the layout scripts and signoff itself.

   .. list-table::
      :header-rows: 1

      * - Configuration: bench
        - Runs
        - CPU of a run (s)
        - CPU (s)
        - Share
      * - empac: trip
        - 24
        - 152 to 203
        - 4,304
        - 33.6%
      * - empac: classify
        - 3
        - 1,020 to 1,077
        - 3,127
        - 24.4%
      * - empac: model (split core, channel, amplifier decks)
        - 3
        - 361 to 391
        - 1,134
        - 8.8%
      * - empac fault: narrow ladder segment, model reruns
        - 3
        - 273 to 334
        - 901
        - 7.0%
      * - empac: drift
        - 4
        - 194 to 206
        - 800
        - 6.2%
      * - empac: delay (two temperatures a corner)
        - 6
        - 91 to 110
        - 610
        - 4.8%
      * - empac: trim
        - 3
        - 108 to 122
        - 338
        - 2.6%
      * - empac: logic (Verilator build), and its two faults
        - 3
        - 65 to 89
        - 220
        - 1.7%
      * - input_mux: mux_settle
        - 3
        - 53 to 58
        - 165
        - 1.3%
      * - cal_switch: input_settle
        - 3
        - 43 to 47
        - 133
        - 1.0%
      * - latch: latch_delay
        - 3
        - 16 to 17
        - 49
        - 0.4%
      * - build: cosim libraries, model bench, model test build
        - 
        - 
        - 107
        - 0.8%
      * - DRC, LVS and extraction of every configuration and fault, the other block rows, noise, reset
        - 
        - 
        - 116
        - 0.9%
      * - flow, tests, post scripts, layout scripts, signoff (not attributed)
        - 
        - 
        - 819
        - 6.4%

   The model bench's three decks cost, at tt, ss_cold and ff_hot: split core 254, 233 and 240 s, channel 134, 125 and 139 s, amplifier 4, 3 and 2 s. In the ladder fault's reruns the split core took 190, 174 and 218 s and the channel 100, 97 and 114 s. The flow alone (``signoff sim signoff/empac.toml flow --corner tt``) took 658 s of user CPU, of which OpenROAD's pin access took 106 s in global routing and 125 s again in detailed routing, and each of the detailed router's repair iterations about 90 s.

   The whole-channel transients (trip, classify, drift, the model's decks and the fault's model reruns) are 80% of the whole.

The model bench and the planted ladder fault
   model_agreement compares draw 0 of the model, which has no mismatch and no noise, at code 8 with the calibrated channel's trip point at code 8. Draw 0 takes the offset, the six bit steps, the half unit and the common-mode shift at code 8 from the split core's searches, so the fault's row needs the split core deck and the channel deck. The amplifier deck (operating point, gain and noise, for the model's sigmas) is not needed by that row and costs 2 to 4 s. Of the split core's 67 clock edges only the seven of the code 15 search feed no figure of that row. A command bench is not told which row its run serves, so the fault reruns the whole bench at each corner. Leaving a deck out would need a switch in the product, and none was added. The three decks repeat no work. The split core and the channel are different netlists (the split core has the trim DAC's cal line on a port of its own), and the channel deck's calibration is the thing compared. The cut is therefore KLU in the split core and channel decks (below), which applies to the fault's reruns too.

Measured cuts
   Each cut was run on one netlist before and after, side by side on this machine with ``signoff sim ... --corner tt`` (trip and drift with ``--samples 0``, the nominal channel), and every printed figure was compared.

   .. list-table::
      :header-rows: 1

      * - Change, bench at tt
        - Before (s)
        - After (s)
        - Change
        - Printed figures
        - Kept
      * - KLU (``.option klu``), trip
        - 201
        - 163
        - -19%
        - all the same
        - yes
      * - KLU, drift
        - 196
        - 168
        - -15%
        - all the same
        - yes
      * - KLU, classify
        - 1,166
        - 802
        - -31%
        - all 17 the same
        - yes
      * - KLU, model bench (split core deck, channel deck)
        - 296, 154
        - 234, 128
        - -21%, -17%
        - all 33 the same, at tt, ss_cold and ff_hot against CI's
        - yes
      * - KLU, trim (two pairs)
        - 121, 132
        - 124, 121
        - +3%, -8%
        - all the same
        - no: within what one run varies
      * - KLU, delay (two pairs, two temperatures each)
        - 264, 209
        - 249, 217
        - -6%, +4%
        - all the same
        - no: within what one run varies
      * - KLU, mux_settle (two pairs)
        - 108, 88
        - 99, 83
        - -8%, -5%
        - all the same
        - no: about 8 s a CI run
      * - KLU, input_settle
        - 84
        - 84
        - 0%
        - all the same
        - no
      * - KLU and a 100 ns step ceiling in place of 50 ns, trip
        - 163 (KLU alone)
        - 175
        - none
        - trip_code8_mv -32.337 to -32.263, one step of the search
        - no
      * - KLU and Gear integration (``method=gear``), trip
        - 175 (KLU, 100 ns)
        - 233
        - +33%
        - tap_code0_mv -0.079378 to -0.079422
        - no
      * - KLU and a 50 ns step ceiling in place of 10 ns, model split core deck
        - 395 (whole bench, default solver, 10 ns)
        - 294
        - -25%
        - step_half_mv 0.465 to 0.445, one step of its search
        - no
      * - KLU and a 20 ns step ceiling, model split core deck, three corners
        - 223, 185, 186 (KLU, 10 ns)
        - 179, 186, 164
        - -11%
        - step figures moved by one step of their searches at every corner
        - no
      * - logic bench built with ``-O0`` in place of Verilator's ``-Os``
        - 65
        - 47
        - -27%
        - the same, but for Verilator's own speed line
        - yes
      * - Detailed router taking the access points that global routing stored (``-no_pin_access``), flow's detailed routing step alone
        - 393
        - 294
        - -25%
        - routed DEF byte for byte the same; whole flow at tt: final DEF, SPEF (but its date line) and both slack reports the same, route_violations 0, slack_slow_ns 0.771, slack_fast_ns 0.2426
        - yes
      * - ``make -j2 all`` in place of ``make all``, on two cores
        - 52 (wall)
        - 31 (wall)
        - -40%
        - the same files
        - yes

   Runs on this machine vary by about 10% between pairs started at different times, so a gain below that, seen in one direction in one pair and the other in the next, is not counted. The amplifier deck and the noise bench keep the default solver, because KLU breaks ``.noise``, and a test holds the amplifier deck to that. The flow's detailed router computed every pin's access points again after global routing had stored them in the database. ``flow/config.mk`` now gives the router the flow's own arguments for this platform and ``-no_pin_access``, so it takes the stored ones. The two routing steps were run side by side from the same global route, on two idle cores, and gave the same routed DEF. The whole flow then ran with the change (``signoff sim signoff/empac.toml flow --corner tt``, 478 s of user CPU) and gave the same final DEF, SPEF and slack reports as the flow in a two-core CI run of commit b6adecc. Global routing's own pin access (about 125 s) is the first and only computation of the access points, and stays.

Time-outs
   Each bench's ``minutes`` is now at least three times its longest run on the slowest machine measured (kit notes), rounded up. classify's is three times its run on two cores there, the longest figure. The benches with no ``minutes`` take signoff's default of 30 minutes, at least ten times their longest run here.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Longest run there (s)
        - Three times (min)
        - minutes, before
        - minutes, now
      * - classify
        - 1,650 (two cores)
        - 82.5
        - 45
        - 85
      * - trip
        - 295
        - 14.8
        - 45
        - 15
      * - drift
        - 217
        - 10.9
        - 45
        - 12
      * - model (three ngspice runs at once)
        - 417
        - 20.9
        - 20
        - 30
      * - trim
        - 229
        - 11.5
        - 12
        - 12
      * - delay
        - 144
        - 7.2
        - 12
        - 12
      * - logic
        - 106
        - 5.3
        - 10
        - 10
      * - flow
        - 745
        - 37.3
        - 30
        - 40
      * - input_settle (cal_switch)
        - not run there; 86 here under load
        - 4.3
        - 5
        - 8

   The model bench's minutes are above three times its wall time because on two cores its three decks share the cores with another bench, and in the faults check a nested run holds it.

The logic's cosim output at 30 bits
   ngspice's Verilator shim reads bits above 30 of a d_cosim vector wrong, so cfg_rdata read trim[3:0] in every transistor run. ``rtl/empac_logic_cosim.v`` now drives cal, trim, done, code, sel, group, event_valid and event_channel (30 bits), and ``benches/logic.inc`` lists the same 30 nodes. decision and cfg_rdata are left unconnected in the wrapper, and the Verilator logic bench keeps the read-back cases. ``tests/test_cosim.py`` holds every d_cosim wrapper and deck at 31 bits or fewer, with as many nodes as bits. The classify bench at tt with the 30-bit wrapper and KLU gave the same 17 figures as with the 36-bit wrapper, with KLU and without it.

Two-core run of the cuts
   A fresh clone of commit a688dae (the cuts above, the 30-bit wrapper and the new time-outs) ran ``env -u HOME CI=true taskset -c 0,1 /usr/bin/time bash .ci/run`` on this machine, with the same PATH wrappers as above. Every configuration ended SIGNOFF PASS, in 90 minutes 57 seconds of wall time and 10,303 s of CPU (10,205 s user, 98 s system). Meanwhile the yardstick ran again and again on core 7, which CI did not use: 31 runs took 118 to 236 s, 175 s on average, so the machine's speed moved by a factor of two during the run. Scaled by that average, the run would take 86 minutes on the slowest machine (90.9 x 165 / 175), against more than 120 before, and 6 minutes above the aim of 80.

   Of the wall time, the build and tests took 1 minute 21 seconds, the cal switch's configuration 1.5 minutes, the channel's rows 72.0 minutes (about 97% of both cores busy), its planted faults 12.2 minutes and the other five block configurations 3.8 minutes. The faults check runs each fault in a nested run with a quarter of the cores, one job here, so the ladder fault's model reruns went one corner at a time, and the split core deck, about 200 s, set each corner's time while the channel deck (about 110 s) left the other core idle for the rest: about 340 s of one core idle in 12 minutes.

   Every figure that the channel's runs printed, 463 of them, was the same as in the CI run of commit bea74ce above, but one: classify's power_uw at ff_hot moved in its sixth digit (87.9618 to 87.9617 uW, 1e-6 of the figure and below the transient's reltol of 1e-4). The power row is judged at tt, where it did not move. The faults were caught as before (logic_bench with 2 and 168 failures, model_agreement at 0.777 to 0.798 mV), and each block configuration printed the same figures.

Block configurations beside the channel's faults
   ``.ci/run`` now starts the six block configurations once the channel's configuration has printed the verdict of its rows, so that they run while its planted faults leave a core idle, and prints their logs when all have ended. Each configuration still runs whole with ``signoff run``, and each verdict is read from the last line of its own log as before. The block configurations took 5.3 minutes of wall time and about 480 s of CPU in the run above, one after another.

A two-core run of commit b6adecc cut short
   A fresh clone of commit b6adecc (the block configurations beside the channel's faults) ran ``env -u HOME CI=true taskset -c 0,1 /usr/bin/time bash .ci/run`` with no PATH wrappers. The channel's 20 rows passed in 4,785 s by signoff's count, and the machine was then restarted, before the faults and the block configurations ran, so this run has no verdict and no wall time. The yardstick ran 26 times on core 7 meanwhile, 147 to 226 s, 185 s on average, which scales the rows to 71.2 minutes on the slowest machine.

Final two-core run (commit c59ad70)
   A fresh clone of commit c59ad70 (the cuts above, the flow's router cut and the block configurations beside the channel's faults) ran the same command on this machine from 15:30 to 16:47. Every configuration ended SIGNOFF PASS, in 76 minutes 37 seconds of wall time and 8,931 s of CPU (8,840 s user, 90 s system), 97% of both cores. The yardstick ran 32 times on core 7 meanwhile, 111 to 196 s, 145 s on average. Scaled by that average, the run would take 87 minutes on the slowest machine (76.6 x 165 / 145), under the 100 of the budget and the 120 at which CI is cut. The landed tree, commit bea74ce, had not finished after 120 minutes on two cores of the slowest machine (Baseline above), and the run of commit a688dae scaled to 86 minutes.

   The build and tests took 1 minute 23 seconds, the channel's rows 62.7 minutes (3,761 s by signoff's count) and its planted faults 12.6 minutes (757 s). The six block configurations ran in 10.7 minutes beside those faults, so CI ended 2 minutes after the last of them, and the time after the rows fell from 17.5 minutes in the run of commit a688dae (16.5 scaled) to 12.6 (14.4 scaled).

   Every figure that the channel's runs printed, 463 of them, was the same as in the CI run of commit bea74ce, but for classify's power_uw at ff_hot (87.9618 to 87.9617 uW, as in the run of commit a688dae). The flow's figures were among them. Each block configuration printed the same figures as in that run, and the faults were caught with the same figures as before (logic_bench with 2 and 168 failures, model_agreement at 0.777, 0.788 and 0.798 mV).

Where the two-core budget stands
   The aim of 80 minutes was not reached. The runs of the same rows, scaled by the yardstick beside them, gave 67.8 minutes (commit a688dae), 71.2 (commit b6adecc) and 71.5 (commit c59ad70), though the work differs only by the flow's router cut, about 100 s of CPU. The scaling is therefore good to about 5% from one run to the next, which is as much as the cuts made after commit a688dae. The two whole runs scale to 85.6 minutes (commit a688dae) and 87.4 (commit c59ad70), and the budget stands at the final tree's figure: 87 minutes on two cores of the slowest machine, which leaves the macros 13 minutes within the 100, not 20.

   The cuts tried, in the order they were made: KLU in the whole-channel decks, the logic bench built without optimisation and a parallel build (commit a688dae, 85.6 minutes scaled, from over 120); the block configurations beside the channel's faults (commit b6adecc, the rows alone measured); the flow's router without its second pin access (commit c59ad70, 87.4 minutes scaled). The cuts measured and not kept are in the table above: KLU in the block and core benches, step ceilings of 100 ns in trip and of 20 and 50 ns in the model's split core, and Gear integration. What is left is not a cut of this kind. The trip search starts at the edge after calibration ends, and classify decides at every clock edge after calibration, in its two 32-channel frames and channel 1's searches too, so neither bench has idle cycles to take out. The ladder fault reruns the whole model bench one corner at a time in a nested run, and the split core deck, 191 to 256 s a corner in the run of commit a688dae, sets each corner's time there. Splitting that deck into two runs would let both cores share it, but the searches after the split would start from another state of the circuit, and was not tried. The tests (47 s on one core) and the fault's ``make layout`` (a few seconds) would gain under half a minute on two cores.

The single-channel macro
------------------------

The comparator and the single-channel macro ``empac`` are drawn by ``layout/comparator.py`` and ``layout/empac.py``, and every channel bench now simulates them as Magic extracts them, with the wiring between blocks in place of the estimated wire loads, which are gone from ``spice/comparator.spice`` and ``spice/empac.spice``. No device size changed.

Floor plan
   The comparator is as wide as the trim DAC (140.7 um). The DAC lies along the bottom with the seven kit buffers and their tap cells under its pads, and the latch and the upside-down preamp stand over its left end on the output axis, so outp and outm run up from the DAC through the latch to the preamp as mirror images of equal length (86.9 um each). The cal switch lies on its side beside the preamp, centred on its input axis, so inp and inm go straight from the top plates to the gate lines on met4 (11.7 um each). The script asserts both pairs' symmetry and length. This leaves about 80 by 100 um empty in the upper right, and ``empac`` places the ladder there, mirrored about the 135 degree axis, so that its tap column faces the cal switch's vth riser and its code columns face the right edge. The macro therefore has the comparator's outline, 140.66 by 176.02 um (24,759 um2).

A drawn parent and its leaves
   Before the levels were drawn we checked on a scratch assembly what a bench simulates once a parent is listed with its layout beside its leaves. The parent held the drawn latch placed with ``Cell.copy_tree`` and its labels, and its schematic held one ``latch`` instance. Both cells were listed with their layouts in a configuration of kind models, and three decks were run with ``signoff sim`` at tt: one instantiated the latch alone, one the parent alone and one both. The deck of the latch alone got the latch's own extraction, that of the parent got the parent's flat extraction (inner nets as ``xlatch_tail``), and the deck with both got both, each once, in one ``cells.spice``. A leaf that a bench instantiates on its own therefore keeps its extraction once its parent is listed, so the model's split core and the noise bench stay on the extracted blocks, and the trim DAC's half unit needs no port of its own on ``empac``.

   signoff renames a probe into an extracted parent as it does the net (``v(xb.xlatch.tail)`` became ``v(xb.xlatch_tail)`` in the deck), and ``wrdata`` heads the column with the new name. The trip and classify benches therefore write the comparator's inputs as vectors of their own (``core_inp``, ``core_inm``), which the measurement script reads whatever the netlist. signoff renames a probe only into an extracted cell that the deck instantiates itself, though. In classify the channel sits inside the schematic ``empac32``, so ``v(xdut.xchannel.xcore.inp)`` was left as written, and in the first whole run of the channel's configuration classify failed at every corner with "no such vector core_inp". The classify deck now names the comparator's inputs as the extraction does (``xdut.xchannel.xcore_inp``), which needs ``empac`` listed with its layout, as it is in every configuration that runs classify.

The model bench's amplifier deck without its subcircuit
   The model bench builds its decks' subcircuits from ``spice/comparator.spice`` and ``spice/empac.spice``, and leaves out those that the netlist already holds as extractions. Its first version left out the amplifier too once ``empac`` was listed, and the amplifier deck, which instantiates the amplifier around the extracted blocks, stopped at tt with an ngspice error before any figure. The amplifier is no drawn level, so it is now always written, and ``tests/test_model_bench.py`` holds which subcircuits are written for each set of drawn levels.

Clock coupling onto outp in the first assembly
   With the latch 1.6 um below the preamp, the assembled comparator's trip points at trim codes 0, 31, 32 and 63 were 0.26 to 0.32 mV lower than with the blocks joined in the schematic (trim bench at tt, ``signoff sim signoff/empac.toml trim --corner tt --samples 0``: 0.066 against 0.330 mV at code 31), and model_agreement rose from 0.009 to 0.270 mV at tt, because the model takes its parameters from the blocks joined in the schematic. The extraction coupled the latch's buffered clock to outp by 0.793 fF and to outm by 0.686 fF, where the latch alone couples 0.142 fF to each. Setting the outp coupling to the outm value in the extracted netlist and rerunning the trim deck gave 0.330 mV at code 31 again, so the 0.107 fF difference was the whole shift. Cutting the routes into pieces in the flat GDS and extracting each with Magic put the difference on outp's net above the latch (0.126 against 0.035 fF): the preamp's outp drains and met2 loop sit over the latch's clock buffer, which is on one side of the latch only, and outm's over its output stage.

   - A dummy clock riser in the latch at the mirrored place of the real one changed the difference to 0.096 fF. Not kept.
   - Moving the outputs' upper jog from midway between the latch and the preamp to 1 um below the preamp's riser taps, with the dummy riser, gave 0.090 fF. Not kept.
   - 3.6 um between the latch and the preamp in place of 1.6 um gave 0.665 and 0.654 fF, a difference of 0.012 fF. The trip points at codes 0, 31, 32 and 63 are then within 0.03 to 0.09 mV of the schematic join's, and model_agreement is 0.050 mV at tt. Kept; the comparator grew by 2 um in height, and the macro with it.

Configurations of the levels
   ``signoff/comparator.toml`` and ``signoff/empac_macro.toml`` each run DRC, LVS and extraction on their level, and the macro's also checks the LEF that ``layout/lef.py`` writes from the GDS at build time. Their rows and figures are in the README (Layout). comparator_decision found the comparator's own trip point at -0.625 mV at every corner and decided right within 2.45 ns at worst (ss_cold); its deck took 22 s of analysis at tt alone and 57 to 63 s a corner with the machine loaded. empac_tap ran in about 1 s a corner. In the two-core CI run of commit 0c28e93, where the yardstick averaged 181 s against the slowest machine's 165 s, comparator_decision's longest run took 57.6 s of analysis (ss_cold) and empac_tap's 1.4 s, so their ``minutes`` of 8 and 5 are more than three times their longest runs on the slowest machine. ``tests/faults/comparator_inputs_crossed.patch`` crosses inp and inm between the cal switch and the preamp; with it DRC stays clean and the comparator's LVS fails, and the faults check of the comparator's configuration passed.

The channel rows on the macro
   Each channel row's worst figure in the two-core CI run of commit 0c28e93 below, against the CI run of commit c59ad70, the landed tree, with the blocks extracted and joined by estimated wire loads (the fresh-clone run of commit 5f12971 gave the same figures), all after calibration where the row's name does not say otherwise:

   .. list-table::
      :header-rows: 1

      * - Row
        - Estimated wires (c59ad70)
        - Extracted macro (0c28e93)
      * - trip_error
        - 0.79 mV (ff_hot sample 8)
        - 0.56 mV (ff_hot sample 4)
      * - offset_after_cal (stretch)
        - 0.70 mV (ff_hot sample 8)
        - 0.53 mV (ff_hot sample 6)
      * - trip_error_model
        - 1.16 mV (ff_hot)
        - 1.18 mV (tt)
      * - model_agreement
        - 0.009 mV (tt)
        - 0.099 mV (ff_hot)
      * - trim_range, before calibration
        - 26.37 mV
        - 26.39 mV
      * - cal_cycles, classify_typical, classify
        - 43 cycles, 0, 0
        - 43 cycles, 0, 0
      * - delay
        - 2.53 ns
        - 2.56 ns
      * - noise_estimate
        - 443.4 uVrms
        - 443.3 uVrms
      * - power
        - 78.14 uW
        - 78.15 uW
      * - drift (stretch)
        - 0.19 mV (tt sample 2)
        - 0.25 mV (tt sample 3)
      * - tdm_classify, tdm_events
        - 0, 0
        - 0, 0
      * - tdm_crosstalk
        - 0.019 mV (ff_hot)
        - 0 at every corner
      * - tdm_trip_error
        - 0.48 mV (ff_hot)
        - 0.37 mV (ff_hot)
      * - tdm_power
        - 79.68 uW
        - 79.71 uW

   The logic, reset and flow rows did not change. The rows that moved by more than their bench's resolution:

   - trip_error, offset_after_cal and drift: every sample is a new mismatch draw. The macro is one flat extraction, whose devices come in Magic's order rather than block by block, so the kit's mismatch draws fall on other devices, and calibration now ends at codes 25 to 34 over the 24 trip samples, where it ended at 28 to 34. The nominal trip run at tt gives trip_error 0.34 mV on the macro and 0.41 mV on the landed tree, side by side.
   - model_agreement: 0.050, 0.021 and 0.099 mV at tt, ss_cold and ff_hot, against 0.009, 0.001 and 0.001 mV. The model still takes its parameters from the blocks' own extractions joined in the split core's schematic, and the macro's wiring moves the comparator's trip point by the 0.03 to 0.09 mV left after the clock coupling above was mended. The model's own trip points did not move.
   - trip_error_model: 1.156 to 1.180 mV at tt. The split core lost its estimated wire loads, and its half-unit search, which resolves 0.02 mV, now ends one step lower (0.445 against 0.465 mV at tt); the worst of the 1000 draws follows it.
   - delay: 2.53 to 2.56 ns at ss_cold and 0 C, with the routed outp and outm loading the preamp (48.5 fF of wiring each in the comparator's extraction, against 41.7 fF from the blocks' own extractions and the 5 fF estimate).
   - tdm_trip_error and tdm_crosstalk: channel 1's trip point at ff_hot moved by 0.11 mV with the macro's offset, and the two crosstalk searches now end on the same step of 0.019 mV at every corner.

Two-core run of the macro (commit 0c28e93)
   A fresh clone of commit 0c28e93 ran ``env -u HOME CI=true taskset -c 0,1 /usr/bin/time bash .ci/run`` on this machine from 19:54 to 21:28. All nine configurations ended SIGNOFF PASS, the comparator's and the macro's among them, in 93 minutes 37 seconds of wall time and 10,883 s of CPU (10,778 s user, 105 s system). The yardstick ran 31 times on core 7 meanwhile, 116 to 276 s, 181 s on average, so the machine was slower than in the run of commit c59ad70 (145 s) and moved by more than a factor of two during the run. Scaled by that average, the run would take 86 minutes on the slowest machine (93.6 x 165 / 181), under the 100 of the budget and the 120 at which CI is cut, against 87 minutes for the landed tree's run of commit c59ad70 (76.6 minutes and 8,840 s of user CPU there, scaled the same way).

   The build and tests took 2.1 minutes, the channel's rows 76.2 minutes (4,572 s by signoff's count) and its planted faults 15.3 minutes (917 s). The block and level configurations ran beside those faults: the comparator's in 2.0 minutes and the macro's in 1.0, with its LEF. No measured cut pays for the two new configurations: their DRC, LVS, extraction and rows cost about 3 minutes of one core here, and the run scaled to 86 minutes stays below the landed tree's 87 only because the whole-channel benches ran no slower on the macro's flat extraction than on the blocks (the nominal trip run at tt took 167 s on the macro and 173 s on the landed tree, side by side on one core each) and the yardstick scaling scatters by about 5%. Every figure that the channel's runs printed was the same as in the 8-core runs of the same tree in the working copy (the channel's configuration, and classify again after its probe names were mended), and the faults were caught (logic_bench with 2 and 168 failures, model_agreement at 0.698 to 0.758 mV, the comparator's crossed inputs by its LVS, the ladder's narrow segment by ladder_tap_error at 1.106 to 1.136 mV).

Two-core run of commit 5a6887e
   Commit 5a6887e changes documents only. A fresh clone of it under ``/work`` ran ``env -u HOME CI=true taskset -c 0,1 /usr/bin/time bash .ci/run`` from 05:06 to 05:39 on 2026-12-22. All nine configurations ended SIGNOFF PASS in 33 minutes 11 seconds of wall time and 3,894 s of CPU (3,825 s user, 70 s system), and every figure of the channel's table was the same as in the run of commit 0c28e93, to the digits that the README's table of results gives. The yardstick (the nominal trip run of commit bea74ce at tt, from its own clone) ran 33 times on core 7 meanwhile, 50 to 70 s, 59.8 s on average, so this host was about three times as fast as the one of commit 0c28e93. Scaled by that average, the run would take 92 minutes on the slowest machine (33.2 x 165 / 59.8), against 86 for commit 0c28e93 with the same circuits and benches. Both are under the 100 of the budget and the 120 at which CI is cut, and the two differ by more than the 5% seen before between runs of one tree. On this host the CI's CPU fell by a factor of 2.8 against the run of commit 0c28e93 and the yardstick's time by 3.0, so the scaling also depends on the host, and the margin to 100 minutes is taken as 8 minutes, not 14.

   A fresh clone of commit f9ec997, which changes only the design notes after commit 5a6887e, ran the same command in a folder made by ``mktemp -d`` under ``/tmp`` from 05:40 to 06:16. All nine configurations ended SIGNOFF PASS in 35 minutes 48 seconds of wall time and 4,210 s of CPU (4,141 s user, 69 s system), with the same figures. With no ``shared/`` beside that folder, signoff's lock check had nothing to compare and was not applicable there. It passed in the run under ``/work``. The yardstick ran 34 times on core 7 meanwhile, 53 to 86 s, 64.1 s on average, which scales this run to 92 minutes on the slowest machine (35.8 x 165 / 64.1), as for commit 5a6887e.
