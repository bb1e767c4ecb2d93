gemrail startup: bias currents after supply ramps of 1 us and 100 us
.include $ROOT/cells/gr_analog.spice

* SUPPLY RAMP, TAPS AND REFERENCE
.param ramp=1u
vsupply vdd 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vtaph taph vdd -2m
vdrop taph tapl 10m
vreference vref_source 0 {vref}
rreference vref_source vref 1k
creference vref 0 1p

* CONVERTER at code 256 and trim code 16
xdut vdd 0 taph tapl vref vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 cmp gr_analog

* BIAS CURRENTS
.save v(vdd)
.save @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdio.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmrep.nsg13_lv_pmos[ids] @n.xdut.xbias.xmot.nsg13_lv_pmos[ids]
* The front end and the DAC are drawn, and their extracted devices carry other names, so the
* branches are read from the drop across each Rs over its nominal 1 kohm. Their difference is the
* DAC output at code 256, because the trim at c = 16 offsets both gates alike.
.save @n.xdut.xbias.xmcsr.nsg13_lv_pmos[ids] v(taph) v(tapl) v(xdut.sh) v(xdut.sl)
.save @n.xdut.xtrim.xtail_b.nsg13_lv_nmos[ids] @n.xdut.xpre.xmtail.nsg13_lv_pmos[ids]

.control
set num_threads=1

* Every transient starts from zero with uic, so no operating point can stand in for the start-up
* circuit. Each run ends 40 us after the supply reaches 90%, and the last sample is taken as final.
tran 10n 41u uic
wrdata startup_fast.dat v(vdd) @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdio.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmrep.nsg13_lv_pmos[ids] @n.xdut.xbias.xmot.nsg13_lv_pmos[ids] @n.xdut.xbias.xmcsr.nsg13_lv_pmos[ids]
+ v(taph) v(xdut.sh) v(tapl) v(xdut.sl) @n.xdut.xtrim.xtail_b.nsg13_lv_nmos[ids] @n.xdut.xpre.xmtail.nsg13_lv_pmos[ids]

alterparam ramp=100u
reset
tran 50n 130u uic
wrdata startup_slow.dat v(vdd) @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdio.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xmrep.nsg13_lv_pmos[ids] @n.xdut.xbias.xmot.nsg13_lv_pmos[ids] @n.xdut.xbias.xmcsr.nsg13_lv_pmos[ids]
+ v(taph) v(xdut.sh) v(tapl) v(xdut.sl) @n.xdut.xtrim.xtail_b.nsg13_lv_nmos[ids] @n.xdut.xpre.xmtail.nsg13_lv_pmos[ids]
.endc
.end
