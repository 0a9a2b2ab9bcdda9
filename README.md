# Empac

Empac is a spike-trigger comparator channel for a SKY130 microelectrode-array chip. It watches the output of a switch-matrix recording channel and flags a spike when the signal falls below a threshold 0 to 60 mV under common mode, set in 4 mV steps by a 4-bit code. At every power-up a successive-approximation search nulls the comparator's input offset with a 6-bit current trim, so the threshold holds within 2 mV at every corner without an off-chip step.

```
 vcm ──┬──────────────────────────────┐
       │ threshold_ladder   vth  cal_switch   inp ┌────────┐ outp ┌─────────┐ spike
 vrefn ┴─ 16 x res_high_po ─TG tree─┤ cal: both  ├─────┤ preamp ├──────┤  latch  ├──────
 code[3:0] ─────────────────────────┘ inputs at  │ inm │        │ outm │ Strong- ├── spike_b
 sig ──────────────────────────────── vcm; 0.5pF ├─────┤        ├──────┤ ARM, SR │
                                      MIM each   └─────┴───┬────┘  ▲   └────▲────┘
 ibias ─────────────────────────────────────────── nbias ──┤trim_dac┘        clk
                                                 trim[5:0], cal (6 bits and a half unit)
 empac_cal (SystemVerilog): clk, rst_n, spike -> cal, trim[5:0], done
```

The channel is hand-written SPICE on the kit's 1.8 V devices, one block a file under `spice/`. The comparator core `spice/comparator.spice` holds the cal switch, preamp, trim DAC and latch with the kit buffers (`sky130_fd_sc_hd__buf_2`) that carry the logic's outputs, and the top `spice/empac.spice` adds the ladder. The core benches include the same file. The calibration logic `rtl/empac_cal.sv` runs inside ngspice through d_cosim and Verilator. The classify bench runs the 32-channel top `spice/empac32.spice` with the whole logic `rtl/empac_logic.sv` (below); the trip, drift and model benches run `empac` with `empac_cal` alone.

Every block is drawn by a short `klayout.db` script under `layout/`, and the blocks are assembled into the comparator and the single-channel macro `empac`, which a chip team places as it is. Every bench simulates what it holds as Magic extracts it (capacitance only), with the real wiring between blocks up to `empac`. The wire loads in `spice/empac32.spice` stay estimates until the 32-channel front end is drawn.

| block | file | contents |
| --- | --- | --- |
| threshold_ladder | `spice/threshold_ladder.spice` | 16 res_high_po segments of 5 kOhm from vcm to vrefn, a four-level lvt transmission-gate tree on code[3:0] |
| cal_switch | `spice/cal_switch.spice` | four lvt transmission gates (vcm to both inputs while cal is high), a 0.5 pF MIM capacitor on each input |
| preamp | `spice/preamp.spice` | nfet_01v8 pair (32 um2 a side), 30 uA tail mirrored from a bias diode of twelve DAC units, pfet_01v8_lvt diode loads |
| latch | `spice/latch.spice` | clock buffer, StrongARM with an nfet_01v8_lvt pair, decision buffers, NAND SR latch, output inverters |
| trim_dac | `spice/trim_dac.spice` | 63 unit sources (w=2 l=16, one instance each, 10.5 uA in all) in six binary bits and a half unit steered by cal, steering switches below one shared lvt cascode on each output |
| empac_cal | `rtl/empac_cal.sv` | SAR search over trim, 7 votes a bit, done and cal released after bit 0 (43 cycles); it starts at the release of rst_n, at least 5 us after vdd, vcm, vrefn and ibias are up |
| input_mux | `spice/input_mux.spice` | 32 lvt transmission gates in four groups of eight, one gate a group, local inverters |
| empac_scan | `rtl/empac_scan.sv` | channel scan of the time-multiplexed mode: code file, last_channel, previous decisions, events |

The real-number model `model/empac_model.sv` holds the decision equation of the plan in `empac_comparator_model`, with public per-channel parameters, and `empac_model` wraps the unchanged `empac_cal` around it. The model bench (`python3 -m empac.model`) measures those parameters on the extracted blocks at its corner, calibrates 1000 mismatched model channels in Verilator (`model/empac_model_bench.sv`) and compares the nominal model's trip point at code 8 with that of the calibrated macro. It writes `model_errors.csv` (`draw,code,final_trim,trip_error_mv`) and `model_codes.csv` (`code,trip_error_mv`, the nominal case) in its run folder, every error taken after calibration.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| vcm | in | common mode, top of the ladder and calibration level (0.9 V) |
| vrefn | in | bottom of the ladder, vcm minus 64 mV |
| sig | in | signal from the switch-matrix channel |
| ibias | in | 2 uA bias current sunk into the channel from vdd |
| clk | in | 1 MHz clock, decision at the rising edge |
| code0 to code3 | in | threshold code k, threshold vcm - 4k mV |
| cal, trim0 to trim5 | in | from `empac_cal`, buffered inside the top |
| spike, spike_b | out | SR outputs, spike high when sig is below the threshold |

## Time-multiplexed mode

In this mode one Empac channel is the event front end for 32 switch-matrix recording channels. An input mux in front of the channel selects one recording channel a clock cycle, and the channel scan `empac_scan` gives each its own 4-bit threshold code. With all 32 channels active each is decided once a frame of 32 cycles, 31.25 kS/s at 1 MHz. A decision of spike after one of no spike on the same channel is a crossing, and it is reported as an event with the channel's number. The number of active channels is set from 1 to 32, so fewer channels are decided more often, and one active channel is the single-channel mode.

```
 sig0 ─┐  input_mux          sig ┌───────────────────────────┐ spike
  ...  ├─ 4 groups of 8 TGs ─────┤ empac (ladder, cal switch,├──────┐
 sig31─┘  then 1 of 4 groups     │ preamp, trim_dac, latch)  │      │
          ▲ sel[7:0] group[3:0]  └──▲ code[3:0]──▲ cal,trim──┘      │
          │                         │            │                  ▼
 empac_scan: channel counter, 32 x 4-bit code file, last_channel, previous decisions ◄─ spike
            ─► event_valid, event_channel[4:0], decision          empac_cal (unchanged)
```

`spice/empac32.spice` holds the mux, the channel `empac` with its ports unchanged, and the kit buffers on code[3:0], sel[7:0] and group[3:0]. `spice/input_mux.spice` has one lvt transmission gate an input (nfet w=2 l=0.15, pfet w=4 l=0.35) on eight one-hot select lines shared by four groups of eight, then one gate a group on four one-hot group lines, and local inverters for the complements. `rtl/empac_logic.sv` joins the unchanged `empac_cal` and `empac_scan`, and the classify bench runs it through d_cosim with Verilator (`rtl/empac_logic_cosim.v`). ngspice's Verilator shim reads bits above 30 of a d_cosim vector wrong, so the wrapper carries the 30 bits that the analog blocks and the benches use; decision and cfg_rdata are not carried into the transistor runs, and the Verilator logic bench checks the read-back.

Ports of `empac32`, in the order of the subcircuit line:

| port | direction | meaning |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| vcm, vrefn | in | common mode and ladder bottom, as in `empac` |
| sig0 to sig31 | in | outputs of the 32 recording channels |
| ibias | in | 2 uA bias current sunk into the channel from vdd |
| clk | in | 1 MHz clock, decision at the rising edge |
| code0 to code3 | in | threshold code of the selected channel, from `empac_logic` |
| sel0 to sel7 | in | one-hot, channel number bits 2 to 0 |
| group0 to group3 | in | one-hot, channel number bits 4 and 3 |
| cal, trim0 to trim5 | in | from `empac_logic`, buffered inside `empac` |
| spike, spike_b | out | SR outputs of the channel |

Ports of `empac_logic`:

| port | direction | meaning |
| --- | --- | --- |
| clk | in | comparator clock; every register acts on its falling edge |
| rst_n | in | asynchronous reset, low; starts a new calibration and resets the scan; release it at least 5 us after vdd, vcm, vrefn and ibias are up |
| spike | in | decision of the latch |
| cfg_we, cfg_addr[5:0], cfg_data[4:0] | in | host write port, sampled at the falling edge |
| cal, trim[5:0], done | out | calibration, as from `empac_cal` |
| code[3:0], sel[7:0], group[3:0] | out | code and select lines of the selected channel |
| event_valid | out | high for one cycle after a crossing (`event` is a reserved word) |
| event_channel[4:0], decision | out | channel and result of the last decision |
| cfg_rdata[4:0] | out | read-back of the address on cfg_addr at the falling edge before |

| address | contents | reset |
| --- | --- | --- |
| 0 to 31 | threshold code of that channel, cfg_data[3:0] | 8 |
| 32 | last_channel, the highest active channel number | 0 |
| 33 to 63 | none; writes are ignored and read back 0 | |

A reset leaves code 8 (32 mV below vcm) in every channel and last_channel at 0, so the channel comes up in the single-channel mode at channel 0. It also sets every channel's previous decision to spike, so the first frame after calibration reports no event. While done is low the scan holds channel 0. From the falling edge after done rises, each falling edge takes the decision of the rising edge before as that of the channel selected then, updates event_valid, event_channel and decision, and selects the next channel with its code. Code and select lines therefore change 500 ns ahead of the decision that uses them, and an event is valid from the falling edge after its decision to the next falling edge. The host changes the write port within 200 ns after a rising edge, and a write takes effect at the channel's next selection. A channel count lowered below the channel in use wraps the scan at once.

## Layout

`make layout` runs one script a block and writes the GDS under `build/layout/`; none is committed. `layout/mosfet.py` draws one MOSFET with its fingers, contacts and gate bar, and the taps; each block script places and routes its devices, resistors and capacitors by hand. Each block has a configuration of kind analog (`signoff/NAME.toml`) with KLayout and Magic DRC, LVS, extraction and one row on the block alone. The figures are from `signoff run` of each configuration in the CI run of commit 7d78cfc, on the extracted block.

| block | area | matching | row of its configuration, extracted, tt / ss_cold / ff_hot |
| --- | --- | --- | --- |
| preamp | 1714 um2 | pair in ABBA units of two 16 um fingers with a dummy at each end, loads as a cross-coupled quad with dummies, outputs routed as mirror images | preamp_gain 2.57 / 2.55 / 2.58 (at least 1.8) |
| latch | 358 um2 | StrongARM mirrored about its axis, clock brought to both sides at mirrored places | latch_delay 1.39 / 2.66 / 1.05 ns at 2 mV (at most 10 ns) |
| trim_dac | 8689 um2 | 5 by 13 unit array, every bit point-symmetric about the centre, ring of dummy units; the two output cascodes under the left dummy column | major_carry_error 0.00039 / 0.00046 / 0.00037 LSB (at most 0.3) |
| threshold_ladder | 4088 um2 (78.3 by 52.2 um) | 16 segments upright in one row in tap order, one orientation, a dummy tied to vss at each end, every body under one met3 line; tree in one row under the taps, code drivers at the end of the row | ladder_tap_error 0.079 / 0.072 / 0.091 mV, worst at code 0 (at most 0.15 mV) |
| cal_switch | 1006 um2 (33.9 by 29.7 um) | the inm side the mirror image of the inp side about the axis, cal inverter on the axis; the two MIM capacitors side by side, placed from one cell in one orientation | input_settle 46.4 / 140.6 / 34.2 ns (at most 400 ns) |
| input_mux | 2047 um2 (82.4 by 24.9 um) | four groups side by side, each group's eight gates in one row with its group gate at the end; select and group lines across all groups on met2, complements above the pfets | mux_settle 31.2 / 34.5 / 27.3 ns (at most 200 ns) |

![preamp](doc/preamp_layout.png) ![latch](doc/latch_layout.png) ![trim_dac](doc/trim_dac_layout.png)

![threshold_ladder](doc/threshold_ladder_layout.png) ![cal_switch](doc/cal_switch_layout.png) ![input_mux](doc/input_mux_layout.png)

The block rows are these:

- ladder_tap_error is the worst settled tap over the 16 codes against vcm - 4k mV, with vcm and vrefn each through 100 Ohm, the code pins through 1 kOhm and 0.8 pF on vth (`benches/ladder_tap.sp`, one operating point a code). LVS does not compare resistor bodies, so this row guards the segments' widths. Almost all of the error at code 0 is the string current's drop in the vcm source.
- input_settle is the time for inp and inm to come within 0.1 mV after cal falls with vth at code 15 (60 mV below vcm) from the ladder's schematic and sig 60 mV from vcm through 2 kOhm, and after a 60 mV step of sig with cal low, loaded by the schematic preamp with its trim DAC and latch (`benches/input_settle.sp`). inp, behind the ladder, is the slower input.
- mux_settle is the time for a 0.9 V step between channels 7 and 8 (a select line and a group line switch together), each through 2 kOhm, to settle within 0.1 mV at the output loaded by 0.6 pF, rising and falling, with the select and group lines driven by kit buffers (`benches/mux_settle.sp`).

Magic counts the MIM's met4 top plate over its met3 plate as 24 fF of wiring on each of inp and inm besides the 0.5 pF device, so the extracted inputs are a little slower than the drawn ones. The extracted wiring is 367 fF in the ladder, 75 fF in the cal switch and 473 fF in the mux, against 72, 6 and 241 fF of estimated wire loads in their schematics before.

### The single-channel macro

`layout/comparator.py` assembles the cal switch, preamp, trim DAC, latch and the seven kit buffers on cal and trim[5:0], each with an abutted `sky130_fd_sc_hd__tapvpwrvgnd_1`, and `layout/empac.py` adds the ladder. Each places the GDS of the levels below with `Cell.copy_tree` and draws every net between them by hand. `make layout` builds both and writes the LEF of `empac` (`layout/lef.py`: size, each pin on its own net's metal, all other metal as obstruction); neither the GDS nor the LEF is committed. Each level has a configuration of kind analog with KLayout and Magic DRC, LVS, extraction and one row on the level alone (`signoff/comparator.toml`, `signoff/empac_macro.toml`, which also checks the LEF). The figures are from `signoff run` of each configuration in the CI run named under Results.

| level | area | floor plan | extracted wiring | row of its configuration, extracted, tt / ss_cold / ff_hot |
| --- | --- | --- | --- | --- |
| comparator | 24,759 um2 (140.7 by 176.0 um) | trim DAC along the bottom with the buffers under its pads; latch and preamp (upside down) over its left end on one axis, so outp and outm rise from the DAC through the latch to the preamp as mirror images of equal length (86.9 um each, met3); cal switch on its side beside the preamp, inp and inm straight from its top plates to the gate lines on met4 (11.7 um each); vdd and vss as met3 straps up the right edge | 1,183 fF | comparator_decision 0 / 0 / 0 wrong or late decisions at its own trip point +-2 mV, slower delay 1.31 / 2.45 / 0.99 ns (at most 0) |
| empac | 24,759 um2, the comparator's outline | ladder mirrored about the 135 degree axis in the comparator's empty upper right, vth on met3 straight from its tap column to the cal switch's riser, the codes on met3 out of the ladder and on met2 under the straps to the right edge | 1,576 fF | empac_tap 0.079 / 0.072 / 0.091 mV from vcm - 4k mV at codes 0, 8 and 15 (at most 0.15 mV) |

Pins of `empac`, as its LEF gives them:

| edge | layer | pins |
| --- | --- | --- |
| top | met3 | ibias, sig, vcm, vdd, vss |
| top | met2 | vrefn |
| bottom | met2 | cal, trim0 to trim5 |
| bottom | met3 | vdd, vss |
| left | met2 | spike, spike_b |
| right | met2 | clk, code0 to code3 |

![comparator](doc/comparator_layout.png) ![empac](doc/empac_layout.png)

- comparator_decision finds the comparator's own trip point at trim code 32 with cal low by a seven-step bisection over +-16 mV, then decides at that point -2 mV and +2 mV, each after a decision 20 mV on the other side, and counts the decisions that are wrong or come later than 10 ns after the rising clock edge (`benches/comparator_decision.sp`). Its trip point is -0.625 mV at every corner.
- empac_tap is the tap at the comparator's inp against vcm - 4k mV at codes 0, 8 and 15 with cal low, from operating points of the whole macro with vcm and vrefn each through 100 Ohm (`benches/empac_tap.sp`).

`make pictures` redraws these pictures from the GDS. The planted faults of the blocks and levels are these:

- `tests/faults/pair_finger_on_wrong_output.patch`, one preamp pair unit's drain on the wrong output, is caught by the preamp's LVS.
- `tests/faults/msb_steering_swapped.patch`, a schematic slip in the trim DAC, is caught by its LVS.
- `tests/faults/mux_select_swapped.patch`, channels 16 and 17 drawn on each other's select lines, is caught by the mux's LVS.
- `tests/faults/comparator_inputs_crossed.patch`, inp and inm crossed between the cal switch and the preamp in the comparator's assembly, is caught by the comparator's LVS.
- `tests/faults/ladder_segment_narrow.patch` narrows one segment to w=1 in the schematic and in the drawing script alike, and its fault entries rebuild the layout. It moves the channel's trip point at code 8 by about 0.8 mV and not the model's, so it fails model_agreement, and it fails the ladder's own ladder_tap_error.

## Results

Every figure below comes from `signoff run` of each configuration on commit 0c28e93, run on 2026-12-21 through `.ci/run` in a fresh clone on two cores with HOME unset; every configuration ended SIGNOFF PASS, in 94 minutes, which scale to 86 minutes on the slowest machine measured (design notes, The single-channel macro). Every channel bench ran on the drawn levels as Magic extracts them (capacitance only): trip, drift and the model's channel deck on the macro `empac`, trim and delay on the comparator, classify on `empac` inside the schematic `empac32` with the extracted input mux, and the model's split core and the noise bench on the extracted blocks. The kit buffers inside the levels are extracted from the kit's layout; those of `empac32` and of the model's split core come from the kit's netlist, and the wire loads of `spice/empac32.spice` are still estimates. signoff's own table calls the classify and noise runs "schematic" because those kit buffers have no layout. The model takes its parameters from runs of the blocks at each corner. The limits are the specification's. A row's worst figure is over its corners, temperatures and mismatch samples. The column "before" gives the worst figure of the landed tree's CI run (commit c59ad70), with the blocks extracted and joined by estimated wire loads. The tdm rows are our own, beyond the specification.

| row | limit | worst | where | before | bench | netlist |
| --- | --- | --- | --- | --- | --- | --- |
| trip_error, after calibration, codes 0, 8 and 15 | 2 mV | 0.56 mV | ff_hot samples 4 and 6 (24 samples over three corners) | 0.79 mV | trip | extracted macro |
| offset_after_cal (stretch), after calibration | 0.75 mV | 0.53 mV | ff_hot, sample 6 of 8 | 0.70 mV | trip | extracted macro |
| trip_error_model, after calibration, 16 codes | 2 mV | 1.18 mV | tt, worst of 1000 draws (100% within 2 mV at every corner) | 1.16 mV | model | model, parameters from the extracted blocks |
| model_agreement, after calibration, code 8 | 0.5 mV | 0.099 mV | ff_hot (final code 31 in model and channel at every corner) | 0.009 mV | model | model against the extracted macro and logic |
| trim_range, before calibration | at least 20 mV | 26.39 mV | ss_cold | 26.37 mV | trim | extracted comparator |
| cal_cycles | 120 cycles | 43 cycles | every corner | 43 cycles | classify | empac32: extracted macro and mux, logic |
| classify_typical | 0 errors | 0 | tt | 0 | classify | empac32: extracted macro and mux, logic |
| classify | 0 errors | 0 | every corner | 0 | classify | empac32: extracted macro and mux, logic |
| delay, 1 mV overdrive | 10 ns | 2.56 ns | ss_cold at 0 C | 2.53 ns | delay | extracted comparator |
| noise_estimate, an estimate from .noise | 500 uVrms | 443 uVrms | ff_hot | 443 uVrms | noise | extracted preamp, trim DAC and latch |
| power, single-channel samples | 90 uW | 78.1 uW | tt | 78.1 uW | classify | empac32: extracted macro and mux, logic |
| drift (stretch), after calibration at 37 C | 1 mV | 0.25 mV | tt, sample 3 of 4 (signoff runs the samples at tt) | 0.19 mV | drift | extracted macro |
| tdm_classify, after calibration, two frames and the wrap | 0 errors | 0 | every corner | 0 | classify | empac32: extracted macro and mux, logic |
| tdm_events, events against the crossings | 0 errors | 0 of 23 expected events | every corner | 0 | classify | empac32: extracted macro and mux, logic |
| tdm_crosstalk, after calibration | 0.1 mV | 0 | every corner (steps of 0.019 mV) | 0.019 mV | classify | empac32: extracted macro and mux, logic |
| tdm_trip_error, after calibration, channel 1 at code 8 | 2 mV | 0.37 mV | ff_hot | 0.48 mV | classify | empac32: extracted macro and mux, logic |
| tdm_power, during the two frames | 90 uW | 79.7 uW (2.49 uW a recording channel) | tt | 79.7 uW | classify | empac32: extracted macro and mux, logic |
| logic_bench | 0 failures | 0 | one run, 24 cases (15 of calibration, 9 of the scan) | 0 | logic | model and logic, Verilator |
| logic_reset | 0 unknown outputs | 0 | one run, empac_cal at VOTES 1 to 19 (odd), empac_scan and empac_logic | 0 | reset | logic in Icarus |
| flow_route | 0 violations | 0 | one run | 0 | flow | empac_logic routed by the stock flow |
| flow_slack_slow, flow_slack_fast, 5% derate | at least 0 ns | 0.77 ns (slow), 0.24 ns (fast), both hold | one run | 0.77 and 0.24 ns | flow | empac_logic routed by the stock flow |

"Extracted macro" is `empac` as one flat extraction with its wiring, and "extracted comparator" is the comparator level likewise.

The macro is one flat extraction, whose devices come in Magic's order rather than block by block, so the kit's mismatch draws fall on other devices, and every trip and drift sample is a new draw: calibration now ends at codes 25 to 34 over the 24 trip samples. The other rows that moved are explained in the design notes (The single-channel macro). The first assembly left the latch's clock buffer 1.6 um under the preamp's outp drains, which moved the comparator's trip point by 0.27 mV; with 3.6 um between them what is left is 0.03 to 0.09 mV, and model_agreement carries it.

Each bench's run folder names what it simulates (`cells.spice`, read in the CI run named above):

| bench | extracted by Magic | from the kit's netlist |
| --- | --- | --- |
| classify | input mux, the macro `empac` | buf_2 (the 16 buffers of `empac32`) |
| trip, drift | the macro `empac`, with its kit buffers | |
| trim, delay | the comparator, with its kit buffers | |
| noise | preamp, trim DAC, latch | buf_2 |
| model | threshold ladder, cal switch, preamp, latch, trim DAC for the split core and the amplifier deck; the macro `empac` for the channel deck | buf_2 (the split core's buffers) |

No bench simulates a schematic block. A drawn level is one flat extraction, kit buffers included, and a block that a bench instantiates on its own keeps its own extraction (design notes, The single-channel macro). The noise bench drives the preamp's gates through 100 Ohm, so it instantiates the amplifier without the cal switch. The block and level rows' own benches simulate their cell extracted, and input_settle loads the cal switch with the schematic preamp, trim DAC and latch and drives it from the schematic ladder.

The eight planted faults were each caught in the same run: the preamp's layout slip, the trim DAC's schematic slip, the mux's select swap and the comparator's crossed inputs by LVS, the logic's majority slip (`tests/faults/majority_threshold_off_by_one.patch`) by logic_bench with 2 failures, the scan's late wrap (`tests/faults/scan_wraps_one_late.patch`) by logic_bench with 168 failures, and the narrow ladder segment by model_agreement at 0.70 to 0.76 mV and by ladder_tap_error at 1.11 to 1.14 mV.

Other figures from the same runs:

- Offset before calibration, nominal split core of extracted blocks: 0.05 to 0.20 mV (model bench). The model's offset sigma before calibration, from the kit's matching constants and the gm ratios that the model bench measures, is 1.98 to 2.00 mV (at tt: pair 1.04, loads 0.98, latch input pair 1.22 and its cross-coupled nfets 0.63, both over the gain of 2.57). Over the 24 mismatch samples of the trip bench calibration ended at codes 25 to 34.
- Trim steps, before calibration: 0.82, 0.92 and 1.04 mV for bit 0 and 0.81, 0.91 and 1.03 mV for the 31 to 32 step at ss_cold, tt and ff_hot (model bench). The trim bench gives a 31 to 32 step of 0.95 to 0.97 mean steps at every locked corner and, outside CI on commit 6b49e51, at every crossed corner.
- Model, after calibration: residual sigma 0.30 to 0.38 mV over all draws and codes; the common-mode shift from calibration to codes 8 and 15 is within 0.01 mV.
- Trim DAC with its outputs held (its own configuration): major_carry_error of 0.00039, 0.00046 and 0.00037 of a step at tt, ss_cold and ff_hot.
- Preamplifier output common mode 0.733 V and tail VDS 0.241 V at ss_cold, with the input common mode at 0.9 V (trim bench).
- Trip shift between sig sources of 2 kOhm and 100 Ohm: 0.008 to 0.023 mV (delay bench, every corner and temperature).
- Time-multiplexed mode (classify bench): the worst kick into a recording channel's node when it is selected is 162, 216 and 256 mV at ss_cold, tt and ff_hot (166, 219 and 270 mV with the schematic mux). The printed settling time to 1 mV is 101 ns at every corner, where the schematic mux gave 58, 28 and 20 ns. Every selected node is within 1 mV of its source well before that, but 100 ns after the falling edge the bench moves the source of the channel decided just before by 0.45 V in 1 ns, and that step reaches the selected node through the off gate's 1.8 fF of extracted coupling as a 1 mV blip of about 1 ns. A recording channel's own signal moves far slower. At every decision of the frames the input is within 0.002 mV of its source and the tap within 0.073 to 0.091 mV of vcm - 4k mV, most of it the drop of the string current in the 100 Ohm sources.

Outside CI (design notes):

- `make mismatch` on commit 7d78cfc, every block extracted: 16 more samples at ss_cold and 16 at ff_hot (seed 7) give trip_error of at most 0.64 mV and offset_after_cal of at most 0.58 mV (ff_hot, code 29), after calibration.
- `make crossed` was not rerun after the time-multiplexed mode was added, nor after the blocks were drawn. Its classify runs now hold the mode's rows, and `empac/crossed.py` tables them with tdm_power printed as a figure.
- `make crossed` on commit 6b49e51, the single-channel netlist before the mode: at the eight crossed corners the trim range is 26.39 mV or more, the 31 to 32 step 0.96 to 0.97 mean steps, delay at most 2.53 ns and noise at most 448 uVrms, and classify finds 0 errors in 43 calibration cycles. Power reaches 91.2 uW at 1.98 V and 70 C and is printed as a figure, because the specification sets its 90 uW at the typical corner alone.
- `make offset-spread` on commit 9fb08a9 (the trim DAC before its steering moved below the cascodes): 128 mismatch samples at tt give an offset sigma before calibration of 2.20 mV (95% interval 1.96 to 2.51 mV), against the model's 1.98 mV with the latch's cross-coupled pair counted (1.88 mV without it).

Older records, made on the trim DAC with its cascodes above the switches:

- `make mismatch` (commit adc5eb8): 16 more samples at ss_cold and 16 at ff_hot give trip_error of at most 0.56 mV and offset_after_cal of at most 0.50 mV, after calibration.
- `make model-draws`: 10,000 model draws at each corner give trip errors after calibration of at most 1.18, 1.11 and 1.31 mV at tt, ss_cold and ff_hot, all within 2 mV.
- `make model-codes`: the calibrated channel searched at all 16 codes agrees with the model within 0.019, 0.028 and 0.040 mV at tt, ss_cold and ff_hot.

The logic bench calibrates the unchanged logic against the model for offsets of +-10, +-30 and +-45 mV and near zero, resets during the search and held through clock edges, a stopped clock and split votes; every case ends at its computed code in 43 cycles. Through `empac_logic` it writes and reads back the code file, scans one, two and 32 active channels, lowers and raises the count in mid-frame, resets in mid-frame, and checks events on crossings alone and none in the first frame. `signoff/pending` holds no open item.

## Tools and set-up

The project needs `signoff`, the sign-off command installed on these machines. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`. It also needs ngspice 45 with d_cosim, Verilator, Python 3 with the packages in `requirements.txt` (the `klayout` package draws the layouts), and the sky130A kit under `$PDK_ROOT`.

On a fresh machine two commands do all the set-up:

    make channel    # builds the logic library and the layouts, and runs the channel at tt
    make test       # builds the same and runs the measurement tests

Magic crashes during extraction when HOME is unset, so the Makefile then sets HOME to `build/home`.

Longer runs stay out of CI:

    make crossed    # trim, delay, noise and classify at the crossed corners, with a table
    make mismatch   # the trip bench on 16 more samples at ss_cold and at ff_hot
    make model-draws  # the model bench with 10,000 draws at each locked corner
    make model-codes  # the model bench with the channel searched at all 16 codes
    make offset-spread  # offset before calibration at trim code 32 on 128 mismatch samples at tt
    make mux        # the input mux at the three corners: pass error, settling and kick
    make pictures   # the layout pictures in doc/
    make datasheet  # runs for the datasheet's curves, then their pictures in doc/

The logic's benches run one at a time at tt:

    make logic      # Verilator testbench of empac_cal and empac_logic around the model (tb/empac_logic_tb.sv)
    make reset      # Icarus reset test of empac_cal for odd VOTES from 1 to 19, empac_scan and empac_logic
    make flow       # stock OpenROAD flow on sky130hd for empac_logic, slack at the slow and fast corners

`.ci/run` installs the Python packages, builds everything, runs `make test`, runs `signoff run` on each configuration in `signoff/` (the block configurations once the channel's rows have their verdict, beside its planted faults) and prints `signoff/pending`. One bench at one corner runs with `signoff sim signoff/empac.toml BENCH --corner tt`.

Generated files are committed with their generator: `benches/*_stimulus.inc` come from `python3 -m empac.stimulus` (`make stimuli`), and a test checks that they match it. The layout pictures come from `layout/plot.py`, and the datasheet's curves (`doc/datasheet_*.png`) from `empac/datasheet.py` (`make datasheet`).

## Documents

- `doc/datasheet.rst`: ports, operating conditions, results and curves of the channel.
- `doc/design_review.rst`: findings against the plan and the test or run that covers each.
- `doc/design_notes.rst`: simulation cost and each design failure met, with its cause and fix.
