.subckt trim_dac vdd vss nbias cal trim0 trim1 trim2 trim3 trim4 trim5 outp outm

* COMPLEMENTS
XN_trim0 trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_trim0 trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
XN_trim1 trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_trim1 trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
XN_trim2 trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_trim2 trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
XN_trim3 trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_trim3 trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
XN_trim4 trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_trim4 trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
XN_trim5 trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_trim5 trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge
XN_cal cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one switch gate
XP_cal cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for a balanced edge

* CURRENT SOURCES
* Each bit is 2^j fingers of the unit (w=2 l=16). Fingers keep every bit in the unit's model bin, where one wide device would not.
* The kit scales its corner VT shift by total width, so the small bits drift against the MSB at ss and ff (major-carry step 1.13 and 0.88 units).
XS0 source0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 1.0% current sigma
XS1 source1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2 units
XS2 source2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 4 units
XS3 source3 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 8 units
XS4 source4 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22 $ 16 units
XS5 source5 nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=16 nf=32 ad=9.86 as=9.86 pd=77.86 ps=77.86 $ 32 units
* Two units in series make the half unit (0.47 to 0.49 of a unit over the corners).
XSH half nbias half_mid vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper unit of the half-unit stack
XSL half_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower unit of the half-unit stack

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

* WIRE LOADS
Cw_nbias nbias vss 8f $ estimated wire load
Cw_outp outp vss 4f $ estimated wire load
Cw_outm outm vss 4f $ estimated wire load
Cw_source0 source0 vss 1f $ estimated wire load
Cw_source1 source1 vss 1f $ estimated wire load
Cw_source2 source2 vss 1.5f $ estimated wire load
Cw_source3 source3 vss 2f $ estimated wire load
Cw_source4 source4 vss 3f $ estimated wire load
Cw_source5 source5 vss 5f $ estimated wire load
Cw_half half vss 1f $ estimated wire load
Cw_half_mid half_mid vss 0.5f $ estimated wire load
Cw_trim0 trim0 vss 1f $ estimated wire load
Cw_trim0_n trim0_n vss 1f $ estimated wire load
Cw_trim1 trim1 vss 1f $ estimated wire load
Cw_trim1_n trim1_n vss 1f $ estimated wire load
Cw_trim2 trim2 vss 1f $ estimated wire load
Cw_trim2_n trim2_n vss 1f $ estimated wire load
Cw_trim3 trim3 vss 1f $ estimated wire load
Cw_trim3_n trim3_n vss 1f $ estimated wire load
Cw_trim4 trim4 vss 1f $ estimated wire load
Cw_trim4_n trim4_n vss 1f $ estimated wire load
Cw_trim5 trim5 vss 1f $ estimated wire load
Cw_trim5_n trim5_n vss 1f $ estimated wire load
Cw_cal cal vss 1f $ estimated wire load
Cw_cal_n cal_n vss 1f $ estimated wire load

.ends trim_dac
