* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp refp_source 0 1.15
vrefn refn_source 0 0.65
vvcm vcm_source 0 0.9
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50

* CLOCK
* cycle c starts at the rising edge at (c + 1) period
vclk clk_source 0 pulse(0 {vdd} {period - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_source clk 50

* COMPARATOR OUTPUT WIRES TO THE CONTROLLER
cahi a_hi 0 5f
calo a_lo 0 5f
cbhi b_hi 0 5f
cblo b_lo 0 5f
