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

The channel is hand-written SPICE on the kit's 1.8 V devices, one block a file under `spice/`, and the top `spice/empac.spice` joins the five blocks with the kit buffers (`sky130_fd_sc_hd__buf_2`) that carry the logic's outputs. The calibration logic `rtl/empac_cal.sv` runs inside ngspice through d_cosim and Verilator.

| block | file | contents |
| --- | --- | --- |
| threshold_ladder | `spice/threshold_ladder.spice` | 16 res_high_po segments of 5 kOhm from vcm to vrefn, a four-level lvt transmission-gate tree on code[3:0] |
| cal_switch | `spice/cal_switch.spice` | four lvt transmission gates (vcm to both inputs while cal is high), a 0.5 pF MIM capacitor on each input |
| preamp | `spice/preamp.spice` | nfet_01v8 pair (32 um2 a side), 30 uA tail mirrored from the 2 uA bias, pfet_01v8_lvt diode loads |
| latch | `spice/latch.spice` | clock buffer, StrongARM with an nfet_01v8_lvt pair, decision buffers, NAND SR latch, output inverters |
| trim_dac | `spice/trim_dac.spice` | six binary NMOS sources (9 uA in all) steered to outp or outm, a half unit steered by cal |
| empac_cal | `rtl/empac_cal.sv` | SAR search over trim, 7 votes a bit, done and cal released after bit 0 (43 cycles) |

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

## Results

RESULTS_TABLE

## Tools and set-up

The project needs `signoff`, the sign-off command installed on these machines. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`. It also needs ngspice 45 with d_cosim, Verilator, Python 3 with the packages in `requirements.txt`, and the sky130A kit under `$PDK_ROOT`.

On a fresh machine two commands do all the set-up:

    make channel    # builds the logic library and runs the channel at tt, printing its figures
    make test       # builds the logic library and runs the measurement tests

`.ci/run` installs the Python packages, builds everything, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. One bench at one corner runs with `signoff sim signoff/empac.toml BENCH --corner tt`.

Generated files are committed with their generator: `benches/*_stimulus.inc` come from `python3 -m empac.stimulus` (`make stimuli`), and a test checks that they match it.

## Documents

- `doc/design_review.rst`: findings against the plan and the test or run that covers each.
- `doc/design_notes.rst`: simulation cost and each design failure met, with its cause and fix.
