* STRAP
* The rail current in amperes is the voltage at RAIL_SET, stepped by the deck and
* given 100 ns edges by the RC below.
rfeed vdd strap_h 0.1
rstrap strap_h strap_l 0.5
rrail_slew rail_set rail 1
crail_slew rail 0 45n
grail strap_l 0 rail 0 1
vtaph strap_h taph 0
vtapl strap_l tapl 0
