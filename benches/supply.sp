gemrail supply bench: input-referred supply ripple at balance, by path
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SHARED SUPPLY
* Every path takes the shared supply through a 0 V source of its own, so the ripple can sit on
* one path at a time, and on all of them together through vsupply.
vsupply VDD 0 dc {vdd} ac 0
vpath_taps VDD_TAPS VDD dc 0 ac 0
vpath_dac VDD_DAC VDD dc 0 ac 0
vpath_dump VDD_DUMP VDD dc 0 ac 0
vpath_trim VDD_TRIM VDD dc 0 ac 0
vpath_bias VDD_BIAS VDD dc 0 ac 0
vpath_preamp VDD_PREAMP VDD dc 0 ac 0
vpath_logic VDD_LOGIC VDD dc 0 ac 0

* STRAP AND REFERENCE
* TAPH sits 2 mV below the supply, where 20 mA through the feed puts it
vtaph VDD_TAPS TAPH dc 2m
vdrop TAPH TAPL dc 10m ac 0
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
* The blocks are wired as in gr_analog, with DUMP on the supply
xfrontend TAPH TAPL SH SL GH GL OUTP OUTN 0 gr_frontend
xdac DAC_OUT VDD_DUMP DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 NBIAS VDD_DAC 0 gr_dac
xtrim VB GH GL T4 T3 T2 T1 T0 NBIAS VDD_TRIM 0 gr_trim
xbias VREF TAPL VB NBIAS PBIAS VDD_BIAS 0 gr_bias
xpreamp OUTP OUTN PREP PREN PBIAS VDD_PREAMP 0 gr_preamp
xlatch PREP PREN LATCH CMP VDD_LOGIC 0 gr_latch
xcmp CMP_LOAD CMP VDD_LOGIC 0 sg13g2_buf_1

* DAC CODE, TRIM AT c = 16, LATCH IN RESET
* Kit buffers on the logic path drive every digital input, as the logic does
.param code = 256
vbit8 BIT8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
vbit7 BIT7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vbit6 BIT6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vbit5 BIT5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vbit4 BIT4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbit3 BIT3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit2 BIT2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit1 BIT1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit0 BIT0 0 {vdd*(code - 2*floor(code/2))}
xd8 DAC8 BIT8 VDD_LOGIC 0 sg13g2_buf_1
xd7 DAC7 BIT7 VDD_LOGIC 0 sg13g2_buf_1
xd6 DAC6 BIT6 VDD_LOGIC 0 sg13g2_buf_1
xd5 DAC5 BIT5 VDD_LOGIC 0 sg13g2_buf_1
xd4 DAC4 BIT4 VDD_LOGIC 0 sg13g2_buf_1
xd3 DAC3 BIT3 VDD_LOGIC 0 sg13g2_buf_1
xd2 DAC2 BIT2 VDD_LOGIC 0 sg13g2_buf_1
xd1 DAC1 BIT1 VDD_LOGIC 0 sg13g2_buf_1
xd0 DAC0 BIT0 VDD_LOGIC 0 sg13g2_buf_1
xt4 T4 VDD VDD_LOGIC 0 sg13g2_buf_1
xt3 T3 0 VDD_LOGIC 0 sg13g2_buf_1
xt2 T2 0 VDD_LOGIC 0 sg13g2_buf_1
xt1 T1 0 VDD_LOGIC 0 sg13g2_buf_1
xt0 T0 0 VDD_LOGIC 0 sg13g2_buf_1
xlatchbuf LATCH 0 VDD_LOGIC 0 sg13g2_buf_1

* DAC OUTPUT
* The DAC current reaches SH through vdac_out, and a test current at SH gives the gain that refers
* it to the input
vdac_out SH DAC_OUT 0
itest 0 SH dc 0 ac 0

.control
set num_threads=1

foreach code 64 256 448
  alterparam code = $code
  reset

  * BALANCE POINT
  * The search sets the operating point only, and its result goes to a log because the
  * figures come from the written sweep.
  let centre = $code * 20m / 512
  let low = centre - 4m
  let high = centre + 4m
  dc vdrop $&low $&high 0.05m
  wrdata supply_sweep_{$code}.dat v(prep) v(pren)
  let outdiff = v(prep)-v(pren)
  let balance_drop = 0
  meas dc balance_drop when outdiff=0 > search.log
  if balance_drop = 0
    echo "no balance point found at code $code"
    quit 1
  end
  alter vdrop dc=$&balance_drop

  * GAINS FROM THE DROP AND FROM A CURRENT AT SH
  alter vdrop acmag=1
  ac dec 10 10k 10meg
  wrdata supply_gain_{$code}.dat v(prep) v(pren)
  alter vdrop acmag=0
  alter itest acmag=1
  ac dec 10 10k 10meg
  wrdata supply_current_{$code}.dat v(prep) v(pren)
  alter itest acmag=0

  * RIPPLE BY PATH AND ALL TOGETHER
  foreach path taps dac dump trim bias preamp logic
    alter vpath_{$path} acmag=1
    ac dec 10 10k 10meg
    wrdata supply_{$path}_{$code}.dat v(prep) v(pren)
    alter vpath_{$path} acmag=0
  end
  alter vsupply acmag=1
  ac dec 10 10k 10meg
  wrdata supply_all_{$code}.dat v(prep) v(pren)
  wrdata supply_dac_current_{$code}.dat i(vdac_out)
  alter vsupply acmag=0
end
.endc
.end
