gemrail convert: whole circuit untrimmed at 2.5, 17.5 and 10.0 mV
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/strap.inc
.include $ROOT/benches/cosim.inc

* INPUT
* 5, 35 and 20 mA through the 0.5 ohm strap, each step 50 ns after a result.
vrail_set rail_set 0 pwl(0 5m 10.3625u 5m 10.3635u 35m 20.3625u 35m 20.3635u 20m)

* TRIM PINS at c = 16
vtin4 tin4 0 {vdd}
vtin3 tin3 0 0
vtin2 tin2 0 0
vtin1 tin1 0 0
vtin0 tin0 0 0

.control
set num_threads=1
save v(code) v(done) v(dac_code) v(xdut.prep) v(xdut.pren)
tran 1n 30.45u 0 10n
wrdata convert.dat v(code) v(done)
wrdata frame.dat v(dac_code) v(xdut.prep)-v(xdut.pren)
.endc
.end
