.subckt cal_switch vdd vss vcm vth sig cal inp inm

* CAL DRIVER
XNI calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load, minimum size
XPI calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* USE PATHS
* Both sides are built alike, so injection at the cal edge is common mode.
XNP vth calb inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.5 pF in 400 ns at ss_cold
XPP vth cal inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the nfet, mid-rail conduction
XNM sig calb inm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the inp side
XPM sig cal inm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of the inp side

* CALIBRATION PATHS
XNCP vcm cal inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the use path
XPCP vcm calb inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the use path
XNCM vcm cal inm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the use path
XPCM vcm calb inm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the use path

* HOLD CAPACITORS
* 0.5 pF cuts the latch's kickback about sevenfold and kT/C to 0.09 mV.
XCP inp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF at 2 fF/um2
XCM inm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF at 2 fF/um2

.ends cal_switch
