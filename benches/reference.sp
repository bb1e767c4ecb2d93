gemrail reference: phase margin of the loop that forces VREF across the replica string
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

* LOOP BREAK AT SENSE
* SENSE has no port, so the loop is opened from outside the cell. The forcing capacitor drives
* SENSE without moving the operating point. The first run reads the admittance at SENSE with the
* loop closed and the second with PBIAS held at AC ground. Their ratio less one is the return
* ratio, which keeps the load of the OTA input on the node.
cforce xdut.xbias.sense force 1
vforce force 0 dc 0 ac 1
chold xdut.pbias vdd 1e-18 ; raised to 1 F for the second run

.control
set num_threads=1

ac dec 40 1 1g
wrdata reference_closed.dat i(vforce) v(xdut.xbias.sense)

alter chold capacitance=1
ac dec 40 1 1g
wrdata reference_open.dat i(vforce) v(xdut.xbias.sense)
.endc
.end
