.include supply.inc

* RECORDING CHANNELS
* Each recording channel's output reaches the mux through 2 kOhm, as sig does in the single-channel benches.
Rsig0 sig0_src sig0 2k
Rsig1 sig1_src sig1 2k
Rsig2 sig2_src sig2 2k
Rsig3 sig3_src sig3 2k
Rsig4 sig4_src sig4 2k
Rsig5 sig5_src sig5 2k
Rsig6 sig6_src sig6 2k
Rsig7 sig7_src sig7 2k
Rsig8 sig8_src sig8 2k
Rsig9 sig9_src sig9 2k
Rsig10 sig10_src sig10 2k
Rsig11 sig11_src sig11 2k
Rsig12 sig12_src sig12 2k
Rsig13 sig13_src sig13 2k
Rsig14 sig14_src sig14 2k
Rsig15 sig15_src sig15 2k
Rsig16 sig16_src sig16 2k
Rsig17 sig17_src sig17 2k
Rsig18 sig18_src sig18 2k
Rsig19 sig19_src sig19 2k
Rsig20 sig20_src sig20 2k
Rsig21 sig21_src sig21 2k
Rsig22 sig22_src sig22 2k
Rsig23 sig23_src sig23 2k
Rsig24 sig24_src sig24 2k
Rsig25 sig25_src sig25 2k
Rsig26 sig26_src sig26 2k
Rsig27 sig27_src sig27 2k
Rsig28 sig28_src sig28 2k
Rsig29 sig29_src sig29 2k
Rsig30 sig30_src sig30 2k
Rsig31 sig31_src sig31 2k

* LOADS AND LOGIC
Cspike spike 0 5f
Cspike_b spike_b 0 5f
.include ../spice/empac32.spice
.include logic.inc
