gemrail noise bench: input-referred noise of the front end, bias and preamp at balance

* ngspice has no periodic noise analysis, so this figure is an estimate from .noise at the balanced
* operating point. The latch is held in reset and only loads the preamp.

* SUPPLY, TAPS AND REFERENCE
vsupply VDD 0 {vdd}
vtaph TAPH 0 {vdd-2m}
vdrop TAPH TAPL dc 10m ac 1
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
xbias VREF TAPL VB NBIAS PBIAS VDD 0 gr_bias
xfrontend TAPH TAPL SH SL VB OUTP OUTN 0 gr_frontend
xpreamp OUTP OUTN PREP PREN PBIAS VDD 0 gr_preamp
xlatch PREP PREN LATCH CMP VDD 0 gr_latch
vlatch LATCH 0 0
ccmp CMP 0 5f

* BALANCE
* DAC at code 256 and trim at code 16
idac SH 0 10u
itrimh SH 0 2.56u
itriml SL 0 2.56u

* SOLVER
* KLU gives wrong results in .noise, so the sparse solver is forced
.options sparse

* RESISTOR NOISE CHECK
* A lone Rs unit fed by a test current, so the deck shows that rppd is noisy in .noise
icheck 0 RCHECK dc 1u ac 1
xrcheck RCHECK 0 0 rppd w=2u l=7.47u

.control
set num_threads=1

* Balance point
* Rs moves with the corner while the bench sinks are fixed, so the drop that balances the preamp
* is found from a sweep around 10 mV
dc vdrop 7m 13m 0.1m
let outdiff = v(prep)-v(pren)
let balance_drop = 0
meas dc balance_drop when outdiff=0
if balance_drop < 7m
  echo "no balance point found"
  quit 1
end
let balance_mv = balance_drop*1e3
print balance_mv
alter vdrop dc=$&balance_drop

op
let frontend_cm = (v(outp)+v(outn))/2
let preamp_cm = (v(prep)+v(pren))/2
let preamp_tail_vsd = v(vdd)-v(xpreamp.tail)
let rs_kohm = v(rcheck)/1u/1k
print frontend_cm preamp_cm preamp_tail_vsd rs_kohm

* Gain from the drop at 1 kHz
ac lin 1 1k 1k
let gain_lf = mag(v(prep)-v(pren))
let frontend_gain = mag(v(outp)-v(outn))
print gain_lf frontend_gain
set gainplot = $curplot

* Integrated noise
* The front-end and preamp poles limit the band well inside 1 GHz
noise v(prep,pren) vdrop dec 20 1k 1g
setplot noise2
let input_uv_rms = onoise_total/{$gainplot}.gain_lf*1e6
let input_lsb_rms = input_uv_rms/39.0625
print input_uv_rms input_lsb_rms

* Spot density
* Input density at 1 MHz, above the flicker corner (point 60 of the sweep above)
setplot noise1
let spot_mhz = frequency[60]/1e6
let input_nv_1mhz = inoise_spectrum[60]*1e9
print spot_mhz input_nv_1mhz

* One Rs unit, scaled to the pair
noise v(rcheck) icheck lin 1 100k 100k
setplot noise3
let rs_pair_nv = sqrt(2)*onoise_spectrum*1e9
print rs_pair_nv
.endc
.end
