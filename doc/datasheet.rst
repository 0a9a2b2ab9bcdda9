Empac datasheet
===============

Empac is a clocked comparator channel for the event front end of a SKY130 microelectrode-array chip. It takes the output of a switch-matrix recording channel and raises ``spike`` when the signal falls below a threshold set 0 to 60 mV under common mode, in 4 mV steps, by a 4-bit code. At every power-up a successive-approximation search over a 6-bit current trim cancels the comparator's own input offset, so the threshold holds within 2 mV over process, supply and temperature with no step off the chip. The channel is hand-written SPICE on the kit's 1.8 V devices: a ``res_high_po`` threshold ladder, a calibration switch, an NMOS preamplifier with lvt diode loads, a StrongARM latch with an SR output latch and a binary current trim DAC. The search is the SystemVerilog logic ``empac_cal``, clocked by the comparator clock.

Ports
-----

The ports are listed in the order of the top subcircuit ``empac``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vcm
     - in
     - common mode, top of the ladder and level of both comparator inputs during calibration (0.9 V)
   * - vrefn
     - in
     - bottom of the ladder, 64 mV below vcm
   * - sig
     - in
     - signal from the switch-matrix channel
   * - ibias
     - in
     - 2 uA bias current sunk into the channel from vdd
   * - clk
     - in
     - 1 MHz comparator clock, decision at the rising edge
   * - code0 to code3
     - in
     - threshold code k, threshold at vcm - 4k mV
   * - cal, trim0 to trim5
     - in
     - calibration enable and trim code from ``empac_cal``, buffered by kit cells inside the top
   * - spike, spike_b
     - out
     - SR latch outputs, ``spike`` high when sig is below the threshold

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Quantity
     - Min
     - Typical
     - Max
     - Note
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
     -
   * - Temperature
     - 0 C
     - 37 C
     - 70 C
     - cultures are kept at 37 C
   * - Common mode vcm
     -
     - 0.9 V
     -
     - through 100 Ohm
   * - Ladder bottom vrefn
     -
     - vcm - 64 mV
     -
     - through 100 Ohm
   * - Bias current into ibias
     -
     - 2 uA
     -
     -
   * - Clock clk
     -
     - 1 MHz
     -
     - 50% duty, 1 ns edges, through 50 Ohm
   * - Source impedance of sig
     -
     - 2 kOhm
     -
     -
   * - Code pins code0 to code3
     -
     - static
     -
     - through 1 kOhm
   * - Threshold below vcm
     - 0 mV
     -
     - 60 mV
     - 4 mV steps

Every row is held at three corners: tt (1.8 V, 37 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The delay row also runs each corner at 0 and 70 C.

Results
-------

The figures below come from ``signoff run`` of every configuration on commit 4605128 in a fresh clone, where every configuration ended SIGNOFF PASS. "Extracted core" means the preamplifier, latch and trim DAC as Magic extracts them (capacitance only), with the ladder and calibration switch as schematics with estimated wire loads. The model takes its parameters from runs of the same netlist at each corner. A worst figure is taken over the corners, temperatures, mismatch samples and model draws of its row, and every limit is the specification's. The two stretch rows at the end are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 25 22

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
   * - trip_error, after calibration, codes 0, 8 and 15
     - at most 2 mV
     - 0.49 mV
     - ff_hot samples 5 and 6, of 8 at each corner
     - extracted core
   * - trip_error_model, after calibration, all 16 codes
     - at most 2 mV
     - 1.18 mV
     - tt, worst of 1000 draws (100% within 2 mV at every corner)
     - model
   * - model_agreement, after calibration, code 8
     - at most 0.5 mV
     - 0.016 mV
     - ss_cold (final code 31 in model and channel at every corner)
     - model against extracted core and logic
   * - trim_range, before calibration
     - at least 20 mV
     - 26.37 mV
     - ss_cold
     - extracted core
   * - cal_cycles
     - at most 120 cycles
     - 43 cycles
     - every corner
     - extracted core and logic
   * - classify_typical, after calibration at code 8
     - 0 errors
     - 0
     - tt
     - extracted core and logic
   * - classify, after calibration at code 8
     - 0 errors
     - 0
     - every corner
     - extracted core and logic
   * - delay at 1 mV overdrive
     - at most 10 ns
     - 2.53 ns
     - ss_cold at 0 C
     - extracted core
   * - noise_estimate, 1 kHz to 1 GHz, an estimate from .noise
     - at most 500 uVrms
     - 443 uVrms
     - ff_hot
     - extracted preamplifier, trim DAC and latch
   * - power at 1 MHz
     - at most 90 uW
     - 78.1 uW
     - tt
     - extracted core and logic
   * - logic_bench, self-checking bench of empac_cal
     - 0 failures
     - 0
     - one run of 15 cases
     - model and logic (Verilator)
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - one run, VOTES 1 to 19 (odd)
     - logic (Icarus)
   * - flow_route, routing violations
     - 0
     - 0
     - one run
     - logic routed by the stock OpenROAD flow
   * - flow_slack_slow and flow_slack_fast, 5% derate
     - at least 0 ns
     - 0.79 ns and 0.24 ns, both hold
     - slow and fast standard-cell libraries
     - logic routed by the stock OpenROAD flow
   * - drift from 0 to 70 C, after calibration at 37 C (stretch)
     - at most 1 mV
     - 0.25 mV
     - tt, sample 1 of 4
     - extracted core
   * - offset_after_cal, after calibration (stretch)
     - at most 0.75 mV
     - 0.44 mV
     - ff_hot, sample 5 of 8
     - extracted core

Before calibration, the nominal extracted core has an offset of 0.07 to 0.19 mV, and the model's offset sigma from the kit's matching constants is 1.98 to 2.00 mV, where 128 mismatch samples at tt gave 2.20 mV (``make offset-spread``, run with the trim DAC's cascodes still above its switches). The 24 mismatch samples of the trip rows ended calibration at codes 28 to 34. The model's residual after calibration has a sigma of 0.30 to 0.38 mV over all draws and codes. The trim DAC's 31 to 32 step is 0.95 to 0.97 mean steps at every locked and crossed corner.

Curves
------

Each picture is drawn by ``make datasheet`` and names the run it comes from in its last lines: the command, the commit and date of the run, the corner and the netlist. The pictures below come from runs of commit 309e392, which holds the circuits of the results table.

.. figure:: datasheet_trip_code.png

   Trip point after calibration against threshold code at tt. The line is the model's noise-free agreement case, whose offset is the transistor channel's own before calibration, and the band spans the least to the greatest error over the model's 1000 mismatch draws. The points are the trip bench's codes 0, 8 and 15 on the nominal extracted core. The error falls by about 0.15 mV from code 0 to code 15, almost all of it the drop of the string current in the 100 Ohm vcm and vrefn sources.

.. figure:: datasheet_trim_transfer.png

   Trip point of the comparator core before calibration against trim code, from ``benches/trim_sweep.sp``, which runs the trim bench's bisection at 24 codes. A higher code moves the trip point down, towards a spike decision with the inputs shorted. The mean step is 0.84 mV at ss_cold, 0.96 mV at tt and 1.07 mV at ff_hot, and the step from code 31 to 32 is 0.82 to 1.04 mV, 0.95 to 0.97 of the mean step.

.. figure:: datasheet_calibration.png

   Calibration of the whole channel at tt from a trip run: the search tests each bit from the MSB with seven decisions and ends 43 cycles after reset release. The decisions after ``done`` belong to the trip search that follows.

.. figure:: datasheet_delay.png

   Delay from the clock's rising edge to ``spike`` against overdrive beyond the core's own trip point, from ``benches/delay_sweep.sp``. Each corner runs at its own temperature, so ss_cold is at 0 C and ff_hot at 70 C. At 1 mV the slower polarity (spike rising) takes 1.36 ns at tt, 2.53 ns at ss_cold and 1.02 ns at ff_hot, and at 0.1 mV it takes 2.97 ns at ss_cold.

.. figure:: datasheet_noise.png

   Input-referred noise density of the preamplifier loaded by the latch, from the noise bench's ``.noise`` analysis. ngspice has no periodic noise analysis, so the clocked comparator's noise is an estimate. Integrated from 1 kHz to 1 GHz it is 369 uVrms at ss_cold, 410 uVrms at tt and 443 uVrms at ff_hot.

.. figure:: datasheet_model_residual.png

   Trip error after calibration over the model's 1000 draws and 16 codes at each corner. Each draw carries the offset, every unit source of the trim DAC, the half unit and every ladder segment from the kit's mismatch coefficients, and noise in the calibration votes. Every trip lies within 2 mV at every corner.

Layout
------

The preamplifier, latch and trim DAC are drawn by ``klayout.db`` scripts. The pictures are drawn from the GDS by ``make pictures``.

.. figure:: preamp_layout.png

   Preamplifier, 1714 um2. The input pair is placed in common-centroid units with a dummy at each end.

.. figure:: latch_layout.png

   StrongARM latch and SR output latch, 358 um2.

.. figure:: trim_dac_layout.png

   Trim DAC, 8689 um2. The 63 unit sources sit in a point-symmetric array inside a ring of dummy units.
