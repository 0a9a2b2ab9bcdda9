.subckt threshold_ladder vdd vss vcm vrefn code0 code1 code2 code3 vth

* STRING
* 16 x 4 mV from 64 mV; 5 kOhm a segment keeps the string at 0.8 uA, so the
* 100 Ohm reference sources drop under 0.1 mV. w = 1.41 um puts the tap sigma near 0.05 mV.
XR1 vcm t1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kOhm, 1.41 um for matching
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR8 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR9 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR10 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR11 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR12 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR13 t12 t13 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR14 t13 t14 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR15 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1
XR16 t15 vrefn vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ one 4 mV segment, same as XR1

* CODE DRIVERS
* The code pins arrive through 1 kOhm, so each bit is rebuilt as a full-swing pair.
XNB0 c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static bit, minimum size
XPB0 c0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet for a centred trip
XNC0 c0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPC0 c0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XNB1 c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPB1 c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XNC1 c1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPC1 c1 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XNB2 c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPB2 c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XNC2 c2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPC2 c2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XNB3 c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPB3 c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XNC3 c3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size
XPC3 c3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* TAP TREE
* lvt gates, because standard devices are nearly off at mid-rail at ss_cold.
* An off gate has at most 60 mV across it and its gate 0.8 V past its source,
* so its leakage into the selected tap stays far below 0.1 mV.
* The code changes every cycle in the multiplexed mode. At ss_cold the body effect leaves the
* gates little overdrive, and at w=1 a 28 mV code step into the cal switch and the preamp's gates
* (about 0.8 pF) was still 0.14 mV off 500 ns later. At w=4 it is 0.3 mV off after 200 ns.
XN1_00 vcm c0b l1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, w=4 to settle code steps
XP1_00 vcm c0 l1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt minimum length, as wide as the nfet
XN1_01 t1 c0 l1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_01 t1 c0b l1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_10 t2 c0b l1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_10 t2 c0 l1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_11 t3 c0 l1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_11 t3 c0b l1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_20 t4 c0b l1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_20 t4 c0 l1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_21 t5 c0 l1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_21 t5 c0b l1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_30 t6 c0b l1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_30 t6 c0 l1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_31 t7 c0 l1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_31 t7 c0b l1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_40 t8 c0b l1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_40 t8 c0 l1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_41 t9 c0 l1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_41 t9 c0b l1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_50 t10 c0b l1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_50 t10 c0 l1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_51 t11 c0 l1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_51 t11 c0b l1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_60 t12 c0b l1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_60 t12 c0 l1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_61 t13 c0 l1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_61 t13 c0b l1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_70 t14 c0b l1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_70 t14 c0 l1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN1_71 t15 c0 l1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP1_71 t15 c0b l1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_00 l1_0 c1b l2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_00 l1_0 c1 l2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_01 l1_1 c1 l2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_01 l1_1 c1b l2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_10 l1_2 c1b l2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_10 l1_2 c1 l2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_11 l1_3 c1 l2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_11 l1_3 c1b l2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_20 l1_4 c1b l2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_20 l1_4 c1 l2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_21 l1_5 c1 l2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_21 l1_5 c1b l2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_30 l1_6 c1b l2_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_30 l1_6 c1 l2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN2_31 l1_7 c1 l2_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP2_31 l1_7 c1b l2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN3_00 l2_0 c2b l3_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP3_00 l2_0 c2 l3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN3_01 l2_1 c2 l3_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP3_01 l2_1 c2b l3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN3_10 l2_2 c2b l3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP3_10 l2_2 c2 l3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN3_11 l2_3 c2 l3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP3_11 l2_3 c2b l3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN4_00 l3_0 c3b vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP4_00 l3_0 c3 vth vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
XN4_01 l3_1 c3 vth vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, short for low on-resistance
XP4_01 l3_1 c3b vth vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tree gate, lvt minimum length
.ends threshold_ladder
