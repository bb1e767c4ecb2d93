gemrail load bench: boosted-load margin of the front end at balance

* SUPPLY, TAPS AND REFERENCE
vsupply VDD 0 {vdd}
vtaph TAPH 0 {vdd-2m}
vdrop TAPH TAPL 10m
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
xbias VREF TAPL VB NBIAS PBIAS VDD 0 gr_bias
xfrontend TAPH TAPL SH SL VB OUTP OUTN 0 gr_frontend
xpreamp OUTP OUTN PREP PREN PBIAS VDD 0 gr_preamp
cprep PREP 0 20f ; latch input estimate
cpren PREN 0 20f ; latch input estimate

* BALANCE
* The DAC sinks 10 uA at SH for 10 mV, and the trim at code 16 sinks 2.56 uA at each source
idac SH 0 10u
itrimh SH 0 2.56u
itriml SL 0 2.56u

* TEST CURRENTS
iinjectp 0 OUTP dc 0 ac 1
iinjectn 0 OUTN dc 0 ac 1

.control
set num_threads=1

* BALANCE POINT
* The bench sinks are fixed while Rs moves with the corner, so the balancing drop is found
* from a sweep instead of being taken as 10 mV
dc vdrop 5m 15m 0.1m
let outdiff = v(outp)-v(outn)
meas dc balance_drop when outdiff=0
meas dc below find outdiff at=balance_drop-0.5m
meas dc above find outdiff at=balance_drop+0.5m
let balance_mv = balance_drop*1e3
let drop_gain = (above-below)/1m
print balance_mv drop_gain
alter vdrop dc=$&balance_drop

op
let sh_v = v(sh)
let sl_v = v(sl)
let vb_v = v(vb)
let outp_v = v(outp)
let outn_v = v(outn)
let taps_ua = -i(vtaph)*1e6
print sh_v sl_v vb_v outp_v outn_v taps_ua

* CONDUCTANCE AT ONE OUTPUT
* Common-mode injection sees gm_d + gm_x and antiphase injection gm_d - gm_x, each plus the
* output conductances, so the ratio below is (gm_d + g_out) / gm_x
ac lin 1 10 10
let vcommon = real(v(outp)+v(outn))
set commonplot = $curplot
alter iinjectn acmag=-1
ac lin 1 10 10
let vdifferential = real(v(outp)-v(outn))
let gcm = 2/{$commonplot}.vcommon
let gdm = 2/vdifferential
let gcm_us = gcm*1e6
let gdm_us = gdm*1e6
let gm_ratio = (gcm+gdm)/(gcm-gdm)
print gcm_us gdm_us gm_ratio
.endc
.end
