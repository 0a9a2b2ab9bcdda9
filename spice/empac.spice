.include threshold_ladder.spice
.include comparator.spice

.subckt empac vdd vss vcm vrefn sig ibias clk code0 code1 code2 code3 cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b

* CHANNEL
Xladder vdd vss vcm vrefn code0 code1 code2 code3 vth threshold_ladder
Xcore vdd vss vcm vth sig ibias clk cal trim0 trim1 trim2 trim3 trim4 trim5 spike spike_b comparator
.ends empac
