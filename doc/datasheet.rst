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
   * - Release of rst_n after vdd, vcm, vrefn and the ibias current are up
     - 5 us
     -
     -
     - with clk running; done rises 43 cycles after the release

The calibration runs once, at the release of rst_n. Without the bias current it ends at a wrong trim code, and only a new reset repeats it. The channel benches bring vdd, vcm, vrefn and ibias up together over 5 us and release rst_n 5.25 us after they are up.

Every row is held at three corners: tt (1.8 V, 37 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The delay row also runs each corner at 0 and 70 C.

Results
-------

The figures below come from ``signoff run`` of every configuration on commit 34c4a69 in a fresh clone, where every configuration ended SIGNOFF PASS. The classify rows ran on ``empac32``, so they also hold the schematic input mux and its buffers. "Extracted core" means the preamplifier, latch and trim DAC as Magic extracts them (capacitance only), with the ladder and calibration switch as schematics with estimated wire loads. The model takes its parameters from runs of the same netlist at each corner. A worst figure is taken over the corners, temperatures, mismatch samples and model draws of its row, and every limit is the specification's. The two stretch rows at the end are printed and gate nothing.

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
     - 0.56 mV
     - ff_hot sample 5, of 8 at each corner
     - extracted core
   * - trip_error_model, after calibration, all 16 codes
     - at most 2 mV
     - 1.18 mV
     - tt, worst of 1000 draws (100% within 2 mV at every corner)
     - model
   * - model_agreement, after calibration, code 8
     - at most 0.5 mV
     - 0.009 mV
     - tt (final code 31 in model and channel at every corner)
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
   * - power at 1 MHz, single-channel samples
     - at most 90 uW
     - 78.1 uW
     - tt
     - extracted core and logic
   * - logic_bench, self-checking bench of empac_cal and empac_logic
     - 0 failures
     - 0
     - one run of 24 cases
     - model and logic (Verilator)
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - one run, empac_cal at VOTES 1 to 19 (odd), empac_scan and empac_logic
     - logic (Icarus)
   * - flow_route, routing violations
     - 0
     - 0
     - one run
     - empac_logic routed by the stock OpenROAD flow
   * - flow_slack_slow and flow_slack_fast, 5% derate
     - at least 0 ns
     - 0.77 ns and 0.24 ns, both hold
     - slow and fast standard-cell libraries
     - empac_logic routed by the stock OpenROAD flow
   * - drift from 0 to 70 C, after calibration at 37 C (stretch)
     - at most 1 mV
     - 0.25 mV
     - tt, sample 1 of 4
     - extracted core
   * - offset_after_cal, after calibration (stretch)
     - at most 0.75 mV
     - 0.47 mV
     - ff_hot, sample 5 of 8
     - extracted core

Before calibration, the nominal extracted core has an offset of 0.05 to 0.20 mV, and the model's offset sigma from the kit's matching constants is 1.98 to 2.00 mV, where 128 mismatch samples at tt gave 2.20 mV (``make offset-spread``, run with the trim DAC's cascodes still above its switches). The 24 mismatch samples of the trip rows ended calibration at codes 28 to 34. The model's residual after calibration has a sigma of 0.30 to 0.38 mV over all draws and codes. The trim DAC's 31 to 32 step is 0.95 to 0.97 mean steps at every locked and crossed corner.

Time-multiplexed mode
---------------------

In the time-multiplexed mode one channel serves 32 recording channels. The top ``empac32`` puts an input mux of lvt transmission gates in front of the channel ``empac``, and the logic ``empac_logic`` adds a channel scan to the calibration logic. After calibration the scan selects one recording channel a clock cycle with its own threshold code, and reports each crossing from no spike to spike as an event with the channel's number. With all 32 channels active each is decided once every 32 us (31.25 kS/s at 1 MHz). The number of active channels is set from 1 to 32, and one active channel is the single-channel mode.

The ports of ``empac32`` are listed in the order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vcm, vrefn
     - in
     - common mode and ladder bottom, as for ``empac``
   * - sig0 to sig31
     - in
     - outputs of the 32 recording channels, each through its own source impedance (2 kOhm in the benches)
   * - ibias
     - in
     - 2 uA bias current sunk into the channel from vdd
   * - clk
     - in
     - 1 MHz comparator clock, decision at the rising edge
   * - code0 to code3
     - in
     - threshold code of the selected channel, from ``empac_logic``
   * - sel0 to sel7, group0 to group3
     - in
     - one-hot select lines from ``empac_logic``; channel n has sel n mod 8 and group n div 8
   * - cal, trim0 to trim5
     - in
     - from ``empac_logic``
   * - spike, spike_b
     - out
     - SR outputs, spike high when the selected channel is below its threshold

The ports of ``empac_logic``:

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - comparator clock; every register acts on its falling edge
   * - rst_n
     - in
     - asynchronous reset, active low; starts a calibration and resets the scan; release it at least 5 us after vdd, vcm, vrefn and ibias are up
   * - spike
     - in
     - decision of the comparator
   * - cfg_we, cfg_addr[5:0], cfg_data[4:0]
     - in
     - host write port, sampled at the falling edge
   * - cal, trim[5:0], done
     - out
     - calibration, to the channel
   * - code[3:0], sel[7:0], group[3:0]
     - out
     - code and select lines of the selected channel, to ``empac32``
   * - event_valid
     - out
     - high for one cycle after a crossing from no spike to spike
   * - event_channel[4:0], decision
     - out
     - channel and result of the last decision
   * - cfg_rdata[4:0]
     - out
     - contents of the address that cfg_addr held at the falling edge before

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Address
     - Contents
     - After reset
   * - 0 to 31
     - threshold code of that channel (cfg_data[3:0])
     - 8
   * - 32
     - last_channel, the highest active channel
     - 0
   * - 33 to 63
     - none; writes are ignored and reads give 0
     -

A reset leaves the single-channel mode at channel 0 and code 8, and sets every channel's previous decision to spike, so the first frame after calibration reports no event. The timing is given against the rising edge k that decides channel n.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Signal
     - Timing
   * - code, sel and group of channel n
     - change at the falling edge after edge k - 1, 500 ns ahead of edge k
   * - event_valid, event_channel and decision of that decision
     - valid from the falling edge after edge k to the next falling edge
   * - first decision after calibration
     - the rising edge after the falling edge at which done rises
   * - cfg_we, cfg_addr and cfg_data
     - change within 200 ns after a rising edge and held until the next rising edge; not in the cycle of reset release
   * - a written code or last_channel
     - takes effect at the channel's next selection
   * - cfg_rdata
     - valid from the falling edge after cfg_addr is set

Switching to the next channel shares the charge of the input capacitor with the next recording channel's source, so its node sees a kick when it is selected. The classify bench gives a worst peak of 166, 219 and 270 mV at ss_cold, tt and ff_hot (schematic mux, CI run of commit 34c4a69), which settles within 1 mV 58, 28 and 20 ns after the falling edge. A host that samples its own channel should wait that long after each falling edge.

The rows of the mode are our own and go beyond the specification. They are held in the classify bench, which runs ``empac32`` with the mux and the new buffers as schematics. After its 64 single-channel samples the same transient writes the code file with every code twice, runs two frames of 32 channels in which every other channel is a victim 3 mV from its own threshold after an aggressor 0.45 V the wrong way, one more decision for the wrap from channel 31 to channel 0, and two searches of channel 1's trip point after channel 0 at vcm + 0.45 V and code 15, then at vcm - 0.45 V and code 0.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 25 22

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
   * - tdm_classify, after calibration, errors in two frames and the wrap decision
     - 0 errors
     - 0
     - every corner
     - empac32: extracted core, schematic mux and buffers, logic
   * - tdm_events, events missing, extra or on the wrong channel
     - 0 errors
     - 0, of 23 expected events
     - every corner
     - empac32: extracted core, schematic mux and buffers, logic
   * - tdm_crosstalk, after calibration, channel 1's trip point between the two searches
     - at most 0.1 mV
     - 0.019 mV, one step of the search
     - ff_hot (0 at tt and ss_cold)
     - empac32: extracted core, schematic mux and buffers, logic
   * - tdm_trip_error, after calibration, channel 1 at code 8 in both searches
     - at most 2 mV
     - 0.48 mV
     - ff_hot
     - empac32: extracted core, schematic mux and buffers, logic
   * - tdm_power, during the two frames
     - at most 90 uW
     - 79.3 uW, 2.48 uW a recording channel
     - tt
     - empac32: extracted core, schematic mux and buffers, logic

These figures come from the same run of commit 34c4a69. At every decision of the frames the input was within 0.002 mV of its recording channel's source and the tap within 0.073 to 0.091 mV of vcm - 4k mV, most of that the drop of the string current in the 100 Ohm reference sources.

Curves
------

Each picture is drawn by ``make datasheet`` and names the run it comes from in its last lines: the command, the commit and date of the run, the corner and the netlist. The pictures below come from runs of commit 309e392, before the ladder's tree gates were widened for the time-multiplexed mode; the results table comes from the later commit.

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
