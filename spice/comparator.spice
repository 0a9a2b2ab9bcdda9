.include cal_switch.spice
.include preamp.spice
.include trim_dac.spice
.include latch.spice

* The comparator core is the part of the channel below the threshold ladder. The top and the
* core benches include this file, so the buffers between blocks exist once.

.subckt comparator vdd vss vcm vth sig ibias clk cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b

* LOGIC BUFFERS
Xbcal cal vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_2 $ kit buffer for cal, which drives two blocks
Xbt0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit
Xbt5 trim5 vss vss vdd vdd trim5_b sky130_fd_sc_hd__buf_2 $ kit buffer, one gate load a bit

* BLOCKS
Xswitch vdd vss vcm vth sig cal_b inp inm cal_switch
Xamp vdd vss ibias inp inm clk cal_b trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b spike spike_b amplifier
.ends comparator

* The amplifier is the comparator without its input switch, so that the noise bench can
* drive the preamplifier's gates directly.
.subckt amplifier vdd vss nbias inp inm clk cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b

* BLOCKS
Xpreamp vdd vss nbias inp inm outp outm preamp
Xdac vdd vss nbias cal trim0 trim1 trim2 trim3 trim4 trim5 outp outm trim_dac
Xlatch vdd vss clk outp outm spike spike_b latch
.ends amplifier
