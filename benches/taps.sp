gemrail taps: strap tap currents in the worst states
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice

* SUPPLY, STRAP, REFERENCE
* TAPH states, code 511: c = 31 at the input that balances it (19.96 + 4.80 mV), then c = 31 and
* c = 0 over 25 to 30 mV, where the DAC is full and the high PMOS takes the excess. With the trim
* on the gates, c = 0 lowers GH by the whole tail drop, so it draws the most beyond full scale.
* TAPL states, code 0 and no input: c = 0 and c = 31, which lowers GL the most.
vsup vdd 0 {vdd}
vtaph taph_s 0 {vdd-2m}
vdrop taph_s tapl_s 24.76m
vih taph_s taph 0
vil tapl_s tapl 0
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 1p

* CONVERTER
xdut vdd 0 taph tapl vref dac dac dac dac dac dac dac dac dac trim trim trim trim trim 0 cmp gr_analog

xdac dac dac_ctl vdd 0 sg13g2_buf_1
xtrim trim trim_ctl vdd 0 sg13g2_buf_1
vdac_ctl dac_ctl 0 {vdd}
vtrim_ctl trim_ctl 0 {vdd}

.control
set num_threads=1
op
wrdata taps_balanced.dat i(vih)
set supply = "$&v(vdd)"

dc vdrop 25m 30m 1m
wrdata taps_over_c31.dat i(vih)
alter vtrim_ctl dc=0
dc vdrop 25m 30m 1m
wrdata taps_over_c0.dat i(vih)

alter vdac_ctl dc=0
alter vdrop dc=0
op
wrdata taps_low_c0.dat i(vil)
alter vtrim_ctl dc=$supply
op
wrdata taps_low_c31.dat i(vil)
.endc
.end
