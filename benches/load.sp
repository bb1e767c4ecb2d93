gemrail load bench: boosted-load margin of the front end at balance
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY, TAPS AND REFERENCE
vsupply VDD 0 {vdd}
vtaph TAPH 0 {vdd-2m}
vdrop TAPH TAPL 10m
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
* The blocks are wired as in gr_analog, so the test currents reach the front-end ports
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

* TEST CURRENTS
iinjectp 0 OUTP dc 0 ac 1
iinjectn 0 OUTN dc 0 ac 1

.control
set num_threads=1

* BALANCE POINT
* Rs and the DAC full scale move with the corner, so the drop that balances code 256 is
* found from a sweep. The search sets the operating point only, and its result goes to a log
* because the figures come from the written sweep.
dc vdrop 5m 15m 0.1m
wrdata load_sweep.dat v(outp) v(outn)
let outdiff = v(outp)-v(outn)
let balance_drop = 0
meas dc balance_drop when outdiff=0 > search.log
if balance_drop < 5.1m
  echo "no balance point found"
  quit 1
end
alter vdrop dc=$&balance_drop

op
wrdata load_op.dat v(sh) v(sl) v(vb) v(outp) v(outn) i(vtaph)

* CONDUCTANCE AT ONE OUTPUT
* Common-mode injection sees gm_d + gm_x and antiphase injection gm_d - gm_x, each plus the
* output conductances, so their ratio gives (gm_d + g_out) / gm_x
ac lin 1 10 10
wrdata load_common.dat v(outp) v(outn)
alter iinjectn acmag=-1
ac lin 1 10 10
wrdata load_differential.dat v(outp) v(outn)
.endc
.end
