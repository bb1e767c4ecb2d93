* SUPPLY, REFERENCE AND CLOCK
vsup vdd 0 {vdd}
vip vdd vdd_ip 0
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 1p
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk 100
cclk clk 0 5f
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
