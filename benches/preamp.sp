gemrail preamp bench: preamplifier gain and offset at the converter input
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY, TAPS AND REFERENCE
vsupply VDD 0 {vdd}
vtaph TAPH 0 {vdd-2m}
vdrop TAPH TAPL 10m
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
* The front end sets the preamplifier's input common mode at each corner and refers its offset
* to the converter input, and the latch loads its outputs.
xfrontend TAPH TAPL SH SL GH GL OUTP OUTN 0 gr_frontend
xdac SH VDD DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 NBIAS VDD 0 gr_dac
xtrim VB GH GL T4 T3 T2 T1 T0 NBIAS VDD 0 gr_trim
xbias VREF TAPL VB NBIAS PBIAS VDD 0 gr_bias
xpreamp OUTP OUTN PREP PREN PBIAS VDD 0 gr_preamp
xlatch PREP PREN LATCH CMP VDD 0 gr_latch
xcmp CMP_LOAD CMP VDD 0 sg13g2_buf_1

* DAC AT CODE 256, TRIM AT c = 16, LATCH IN RESET
xd8 DAC8 VDD VDD 0 sg13g2_buf_1
xd7 DAC7 0 VDD 0 sg13g2_buf_1
xd6 DAC6 0 VDD 0 sg13g2_buf_1
xd5 DAC5 0 VDD 0 sg13g2_buf_1
xd4 DAC4 0 VDD 0 sg13g2_buf_1
xd3 DAC3 0 VDD 0 sg13g2_buf_1
xd2 DAC2 0 VDD 0 sg13g2_buf_1
xd1 DAC1 0 VDD 0 sg13g2_buf_1
xd0 DAC0 0 VDD 0 sg13g2_buf_1
xt4 T4 VDD VDD 0 sg13g2_buf_1
xt3 T3 0 VDD 0 sg13g2_buf_1
xt2 T2 0 VDD 0 sg13g2_buf_1
xt1 T1 0 VDD 0 sg13g2_buf_1
xt0 T0 0 VDD 0 sg13g2_buf_1
xlatchbuf LATCH 0 VDD 0 sg13g2_buf_1

.control
set num_threads=1

* BALANCE POINTS
* The front end balances where OUTP = OUTN and the preamplifier where PREP = PREN. The drop
* between the two is the preamplifier's offset at the converter input, and the front end's own
* mismatch drops out of it.
dc vdrop 5m 15m 0.1m
let front = v(outp)-v(outn)
let pre = v(prep)-v(pren)
let common = (v(outp)+v(outn))/2
let tail_drop = v(vdd)-v(xpreamp.tail)
let front_slope = deriv(front)
let pre_slope = deriv(pre)
let front_drop = 0
let pre_drop = 0
meas dc front_drop when front=0
meas dc pre_drop when pre=0
if front_drop < 5.1m
  echo "no front-end balance found"
  quit 1
end
if pre_drop < 5.1m
  echo "no preamplifier balance found"
  quit 1
end

* FIGURES
meas dc input_offset_v find front at=$&pre_drop
meas dc input_cm_v find common at=$&pre_drop
meas dc tail_vsd_v find tail_drop at=$&pre_drop
meas dc frontend_gain find front_slope at=$&pre_drop
meas dc output_slope find pre_slope at=$&pre_drop
let offset_uv = 1e6*(pre_drop-front_drop)
let input_offset_mv = 1e3*input_offset_v
let gain = output_slope/frontend_gain
echo "offset_uv = $&offset_uv"
echo "input_offset_mv = $&input_offset_mv"
echo "gain = $&gain"
.endc
.end
