.subckt latch vdd vss clk outp outm spike spike_b

* CLOCK BUFFER
XMclock_n1 clock_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load on the clk pin
XMclock_p1 clock_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice n, trip near mid-rail
XMclock_n2 clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail gate and precharge gates
XMclock_p2 clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n, quick tail turn-on

* STRONGARM
XMtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns at tt, 1.7 ns worst at 2 mV
XMinput_a node_a outp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 6 um2, 3.2 mV sigma for the pair
XMinput_b node_b outm tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 6 um2, 3.2 mV sigma for the pair
XMcross_na latch_a latch_b node_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 0.23 measured at tt, adds 1.6 mV sigma
XMcross_nb latch_b latch_a node_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 0.23 measured at tt, adds 1.6 mV sigma
XMcross_pa latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the winner, no offset weight
XMcross_pb latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the winner, no offset weight
XMprecharge_a latch_a clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, little clock feedthrough
XMprecharge_b latch_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, little clock feedthrough
XMprecharge_na node_a clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow precharge, smaller reset kick
XMprecharge_nb node_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow precharge, smaller reset kick

* DECISION BUFFERS
* The NAND gate load changes with the SR state, so driven straight from latch_a and latch_b
* it gave 0.7 mV of hysteresis. These buffers keep that load off the StrongARM outputs.
XMbuffer_na decide_a latch_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong n, low trip ignores the loser's dip
XMbuffer_pa decide_a latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak p, low trip
XMbuffer_nb decide_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong n, low trip ignores the loser's dip
XMbuffer_pb decide_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak p, low trip
* Mdrive_pb is weak, so reset_b is released last as the supply ramps and the latch
* powers up with spike low.
XMdrive_na set_b decide_a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives two NAND gates
XMdrive_pa set_b decide_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice n
XMdrive_nb reset_b decide_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives two NAND gates
XMdrive_pb reset_b decide_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, power-up state

* SR LATCH
XMset_pa q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the n stack
XMset_pb q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the n stack
XMset_nb q q_b set_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XMset_na set_stack set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XMreset_pa q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the n stack
XMreset_pb q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the n stack
XMreset_nb q_b q reset_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XMreset_na reset_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* OUTPUT INVERTERS
XMspike_n spike q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 fF bridge load
XMspike_p spike q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
XMspike_bn spike_b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 fF bridge load
XMspike_bp spike_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n
.ends latch
