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
* Every block is drawn, and the extracted devices carry other names, so each current is read from a
* drop across a resistor: the replica string from SENSE, the two branches and the VB replica
* across their Rs units, the trim tail across the two gate resistors, and the preamplifier tail
* across its loads. The branch difference is the DAC output at code 256, because the trim at
* c = 16 offsets both gates alike. The PBIAS slices inside the bias block follow the string and
* the NBIAS copies follow the DAC and trim tails.
.save v(vdd) v(xdut.xbias.sense) v(taph) v(xdut.sh) v(tapl) v(xdut.sl) v(xdut.xbias.source)
.save v(xdut.vb) v(xdut.gh) v(xdut.gl) v(xdut.prep) v(xdut.pren)

.control
set num_threads=1

* Every transient starts from zero with uic, so no operating point can stand in for the start-up
* circuit. Each run ends 40 us after the supply reaches 90%, and the last sample is taken as final.
tran 10n 41u uic
wrdata startup_fast.dat v(vdd) v(xdut.xbias.sense) v(taph) v(xdut.sh) v(tapl) v(xdut.sl) v(xdut.xbias.source)
+ v(xdut.vb) v(xdut.gh) v(xdut.gl) v(xdut.prep) v(xdut.pren)

alterparam ramp=100u
reset
tran 50n 130u uic
wrdata startup_slow.dat v(vdd) v(xdut.xbias.sense) v(taph) v(xdut.sh) v(tapl) v(xdut.sl) v(xdut.xbias.source)
+ v(xdut.vb) v(xdut.gh) v(xdut.gl) v(xdut.prep) v(xdut.pren)
.endc
.end
