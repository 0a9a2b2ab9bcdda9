.subckt trim_dac vdd vss nbias cal trim0 trim1 trim2 trim3 trim4 trim5 outp outm

* COMPLEMENTS
XN_trim0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_trim0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge
XN_trim1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_trim1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge
XN_trim2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_trim2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge
XN_trim3 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_trim3 trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge
XN_trim4 trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_trim4 trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge
XN_trim5 trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_trim5 trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge
XN_cal cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ as strong as the kit buffer on the true side
XP_cal cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=0.58 ps=4.52 $ twice the NMOS for a balanced edge

* CURRENT SOURCES
* Bit j is 2^j separate instances of the unit. The kit scales its corner threshold shift and its
* mismatch by the total width of an instance, so only equal instances track over corners.
XS0_0 unit0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.0% current sigma, long L to track over corners
XS1_0 unit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1, 2 units
XS1_1 unit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_0 unit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2, 4 units
XS2_1 unit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_2 unit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_3 unit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_0 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3, 8 units
XS3_1 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_2 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_3 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_4 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_5 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_6 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_7 unit3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_0 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4, 16 units
XS4_1 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_2 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_3 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_4 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_5 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_6 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_7 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_8 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_9 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_10 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_11 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_12 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_13 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_14 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_15 unit4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_0 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 5, 32 units
XS5_1 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_2 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_3 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_4 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_5 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_6 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_7 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_8 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_9 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_10 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_11 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_12 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_13 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_14 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_15 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_16 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_17 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_18 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_19 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_20 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_21 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_22 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_23 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_24 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_25 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_26 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_27 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_28 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_29 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_30 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_31 unit5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two units in series make the half unit (0.47 to 0.49 of a unit over the corners).
XSH half_unit nbias half_mid vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper unit of the half-unit stack
XSL half_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower unit of the half-unit stack

* CASCODE BIAS
* vc follows vdd through an lvt pfet, as the preamplifier outputs do, and sits 0.25 to 0.32 V
* above them, so both cascodes stay in saturation from 1.62 to 1.98 V.
XMC vc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one DAC unit of current
XPC vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough to lift vc above the outputs

* STEERING
* The switches sit below the cascodes, so their gates never see the output swing and the outputs see
* the same two cascode drains at every code. Width scales with the bit, which holds the unit drains
* on one steering node within 1 mV of each other.
XA0 steer_m trim0 unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per unit
XB0 steer_p trim0_n unit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per unit
XA1 steer_m trim1 unit1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 0.42 um per unit
XB1 steer_p trim1_n unit1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 0.42 um per unit
XA2 steer_m trim2 unit2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ 0.42 um per unit
XB2 steer_p trim2_n unit2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ 0.42 um per unit
XA3 steer_m trim3 unit3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.609 as=0.609 pd=7.1 ps=7.1 $ 0.42 um per unit
XB3 steer_p trim3_n unit3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.609 as=0.609 pd=7.1 ps=7.1 $ 0.42 um per unit
XA4 steer_m trim4 unit4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78 $ 0.42 um per unit
XB4 steer_p trim4_n unit4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78 $ 0.42 um per unit
XA5 steer_m trim5 unit5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14 $ 0.42 um per unit
XB5 steer_p trim5_n unit5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14 $ 0.42 um per unit
XAH steer_p cal half_unit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBH steer_m cal_n half_unit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* CASCODES
* One lvt cascode a side carries 0 to 63.5 units. At ss_cold with the outputs at 0.72 V the steering
* nodes sit at 0.31 V (63 units) to 0.47 V (half a unit), leaving at least 0.25 V across the cascode.
XCM outm vc steer_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two fingers around one drain, to keep the output small
XCP outp vc steer_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ the same on outp

.ends trim_dac
