.subckt trim_dac vdd vss nbias cal trim0 trim1 trim2 trim3 trim4 trim5 outp outm

* COMPLEMENTS
* The latch kicks outp and outm through the gate capacitance of every switch that is on. A weak
* complement driver let those gates bounce, so the 31 to 32 step grew to 1.4 to 1.8 units at sf.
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

* MSB GATE DECOUPLING
* The latch's kick reaches the MSB switch gates through their gate-drain capacitance. Bit 5's lines
* carry 32 units of switch and bounced more for each unit than the small bits' lines, which turned
* the kick into an error of opposite sign at codes 31 and 32. About 300 fF on each line brings
* the 31 to 32 step at sf and 70 C from 1.68 to 1.24 mean steps in the trim bench on the extracted core.
XD5 vss trim5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=7 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 35 um2, about 300 fF in inversion while bit 5 is on
XD5N vss trim5_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=7 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the same on the complement line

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

* CASCODES
* The cascodes hold the unit drains and their wiring still when the latch kicks outp and outm, so
* the capacitance that the code moves between the outputs is only that of the switch sources.
XC0 source0 vc unit0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per unit as the switches
XC1 source1 vc unit1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XC2 source2 vc unit2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=4 ad=0.3654 as=0.3654 pd=4.26 ps=4.26
XC3 source3 vc unit3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=8 ad=0.609 as=0.609 pd=7.1 ps=7.1
XC4 source4 vc unit4 vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78
XC5 source5 vc unit5 vss sky130_fd_pr__nfet_01v8_lvt w=13.44 l=0.15 nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14
XCH half vc half_unit vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE BIAS
* vc follows vdd through an lvt pfet, as the preamplifier outputs do, and sits 0.25 to 0.32 V
* above them, so the cascodes stay in saturation from 1.62 to 1.98 V.
XMC vc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one DAC unit of current
XPC vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide enough to lift vc above the outputs

* STEERING
* Switch width scales with the bit, which holds every source node at one voltage. With equal switches DIBL cuts the major-carry step by 7%.
XA0 outm trim0 source0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per unit
XB0 outp trim0_n source0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per unit
XA1 outm trim1 source1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 0.42 um per unit
XB1 outp trim1_n source1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 0.42 um per unit
XA2 outm trim2 source2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ 0.42 um per unit
XB2 outp trim2_n source2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.3654 as=0.3654 pd=4.26 ps=4.26 $ 0.42 um per unit
XA3 outm trim3 source3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.609 as=0.609 pd=7.1 ps=7.1 $ 0.42 um per unit
XB3 outp trim3_n source3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.609 as=0.609 pd=7.1 ps=7.1 $ 0.42 um per unit
XA4 outm trim4 source4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78 $ 0.42 um per unit
XB4 outp trim4_n source4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.096 as=1.096 pd=12.78 ps=12.78 $ 0.42 um per unit
XA5 outm trim5 source5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14 $ 0.42 um per unit
XB5 outp trim5_n source5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=2.071 as=2.071 pd=24.14 ps=24.14 $ 0.42 um per unit
XAH outp cal half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XBH outm cal_n half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends trim_dac
