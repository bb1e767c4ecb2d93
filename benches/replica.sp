gemrail replica: current in the replica string against VREF over the string
.include $ROOT/cells/gr_analog.spice

* SUPPLY, TAPS AND REFERENCE
vsupply vdd 0 {vdd}
vtaph taph 0 {vdd-2m}
vdrop taph tapl 10m
vreference vref_source 0 {vref}
rreference vref_source vref 1k
creference vref 0 1p

* CONVERTER at code 256 and trim code 16
xdut vdd 0 taph tapl vref vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 cmp gr_analog

* FIGURES
* The string is the only load on SENSE besides the OTA gate, so its current is V(SENSE) over its
* own resistance, and the error against VREF over that resistance is the offset at SENSE.
.control
set num_threads=1
op
let sense_offset_mv = 1e3 * (v(xdut.xbias.sense) - v(vref))
let replica_error_pct = 100 * abs(v(xdut.xbias.sense) - v(vref)) / v(vref)
print sense_offset_mv replica_error_pct
.endc
.end
