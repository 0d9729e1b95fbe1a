* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}
vrefp_src refp_src 0 {vdd/2+0.25}
vrefn_src refn_src 0 {vdd/2-0.25}
vcm_src cm_src 0 {vdd/2}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
rcm cm_src vcm 100
iibias bench ibias 10u

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 50

* INPUT SOURCE RESISTANCE
rinp in_p inp 1k
rinn in_n inn 1k
