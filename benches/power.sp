gemrail power: whole circuit with the logic as kit cells, one conversion at 10.00 mV
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice
.include $ROOT/build/synth/gr_sar.spice
.include $ROOT/benches/supply.inc

* TAPS
* The taps sit where the strap puts them at 20 mA, so the power drawn from each is counted
* without the strap's own I2R. The strap model itself stalled the run with the kit cells.
vfeed strap_h 0 {vdd-2m}
vdrop strap_h strap_l 10m
vtaph strap_h taph 0
vtapl strap_l tapl 0

* TRIM PINS at c = 16
vtin4 tin4 0 {vdd}
vtin3 tin3 0 0
vtin2 tin2 0 0
vtin1 tin1 0 0
vtin0 tin0 0 0

* LOGIC AND CONVERTER on the IP supply
xlogic clk rst_n cmp tin4 tin3 tin2 tin1 tin0 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ t4 t3 t2 t1 t0 latch code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd_ip 0 gr_sar_cells
xdut vdd_ip 0 taph tapl vref dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch cmp gr_analog

* The kit cells stop the default run with "timestep too small" on a clock edge near 4 us.
* A tighter truncation-error factor and more iterations a step carry it through.
.options itl4=100 trtol=1

.control
set num_threads=1
save v(vdd) i(vip) i(vtaph) i(vtapl) v(taph) v(tapl) v(done) v(code8) v(code7) v(code6)
tran 1n 10.45u 0 10n
let p = v(vdd) * i(vip) + v(taph) * i(vtaph) + v(tapl) * i(vtapl)
meas tran supply_avg avg i(vip) from=0.3125u to=10.3125u
meas tran total_avg avg p from=0.3125u to=10.3125u
meas tran done_t when v(done)=0.55 rise=1
let supply_uw = supply_avg * v(vdd)[0] * 1e6
let done_us = done_t * 1e6
let total_uw = total_avg * 1e6
print supply_uw
print total_uw
print done_us
.endc
.end
