.subckt preamp vdd vss nbias inp inm outp outm

* BIAS
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=29 l=16 nf=14 ad=4.806 as=4.806 pd=37.78 ps=37.78 $ 14.5 DAC units, sets the unit to 2 uA / 14.5
* The tail has a shorter L than the diode, so its current follows the corner (28.5 uA at ss_cold, 31 uA at ff_hot).
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=71 l=2 nf=8 ad=12.87 as=12.87 pd=91.66 ps=91.66 $ 30 uA at tt, short L for VDS headroom at ss_cold

* INPUT PAIR
XM1 outm inp tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ 32 um2 near weak inversion, l=0.25 has the flattest gm over corners
XM2 outp inm tail vss sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ matches XM1

* LOADS
XM3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ outputs above 0.7 V at ss_cold, 34 um2 for matching
XM4 outm outm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=2 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ matches XM3

.ends preamp
