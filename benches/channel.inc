.include supply.inc

* SIGNAL AND CODE PINS
Rsig sig_src sig 2k
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k

* LOADS AND LOGIC
Cspike spike 0 5f
Cspike_b spike_b 0 5f
.include ../spice/empac.spice
.include cosim.inc
