* SUPPLY AND STRAP
* The rail current in amperes is the voltage at RAIL_SET, stepped by the deck and
* given 100 ns edges by the RC below.
vsup vdd 0 {vdd}
vip vdd vdd_ip 0
rfeed vdd strap_h 0.1
rstrap strap_h strap_l 0.5
rrail_slew rail_set rail 1
crail_slew rail 0 45n
grail strap_l 0 rail 0 1
vtaph strap_h taph 0
vtapl strap_l tapl 0

* REFERENCE AND CLOCK
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 1p
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk 100
cclk clk 0 5f
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
