* SUPPLY AND REFERENCES
Vdd vdd 0 pwl(0 0 5u {vdd})
Vcm vcm_src 0 pwl(0 0 5u 0.9)
Rcm vcm_src vcm 100
Vrefn vrefn_src 0 pwl(0 0 5u 0.836)
Rrefn vrefn_src vrefn 100
Ibias vdd ibias pwl(0 0 5u 2u)

* CLOCK AND RESET
* The clock starts at edge 4, whose falling edge arms the logic after reset release. Earlier
* edges decide nothing.
Vclk clk_src 0 pulse(0 {vdd} 10.5u 1n 1n 499n 1u)
Rclk clk_src clk 50
Vrst rst_n_a 0 pwl(0 0 10.25u 0 10.251u {vdd})
