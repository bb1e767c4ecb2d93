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
let admittance = -i(vforce)/v(xdut.xbias.sense)
set closedplot = $curplot

alter chold capacitance=1
ac dec 40 1 1g
let admittance = -i(vforce)/v(xdut.xbias.sense)

let loop_gain = {$closedplot}.admittance/admittance - 1
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]

* A failed measure keeps the value set here, so the checks below catch it
let unity_hz = 0
let phase_at_unity = 0
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz

if dc_gain_db < 20
  echo Error: loop gain at 1 Hz below 20 dB
else
  if abs(dc_phase_deg) > 30
    echo Error: loop phase at 1 Hz is not near 0 deg and the feedback is not negative
  else
    if unity_hz <= 0
      echo Error: loop gain never crosses 0 dB
    else
      let phase_margin_deg = 180 + phase_at_unity
      let unity_mhz = unity_hz/1e6
      print dc_gain_db
      print unity_mhz
      print phase_margin_deg
    end
  end
end
.endc
.end
