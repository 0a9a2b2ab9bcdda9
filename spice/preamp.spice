.subckt preamp vdd vss nbias inp inm outp outm

* BIAS
* The diode is built of DAC unit instances, so the unit current is 2 uA / 12 at every corner.
XMB0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC unit, sets the unit current to 2 uA / 12
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB10 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB11 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail has a shorter L than the diode, so its current follows the corner (30.0 uA at ss_cold and ff_hot, 27.5 uA at sf and 0 C).
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=2 nf=4 ad=12.528 as=12.528 pd=88.14 ps=88.14 $ 30 uA at tt, short L for VDS headroom at ss_cold

* INPUT PAIR
XM1 outm inp tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=8 ad=23.2 as=23.2 pd=162.9 ps=162.9 $ 32 um2 near weak inversion, l=0.25 has the flattest gm over corners; 16 um fingers keep the extracted preamp small to simulate
XM2 outp inm tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=8 ad=23.2 as=23.2 pd=162.9 ps=162.9 $ matches XM1

* LOADS
XM3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ outputs above 0.7 V at ss_cold, 34 um2 for matching
XM4 outm outm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ matches XM3

.ends preamp
