gemrail offset: one untrimmed conversion at 10.00 mV
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/strap.inc
.include $ROOT/benches/cosim.inc

* INPUT
* 20 mA through the 0.5 ohm strap.
vrail_set rail_set 0 20m

* TRIM PINS at c = 16
vtin4 tin4 0 {vdd}
vtin3 tin3 0 0
vtin2 tin2 0 0
vtin1 tin1 0 0
vtin0 tin0 0 0

.control
set num_threads=1
save v(code) v(done)
tran 1n 10.45u 0 10n
wrdata offset.dat v(code) v(done)
.endc
.end
