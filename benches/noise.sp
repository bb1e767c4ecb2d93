gemrail noise bench: input-referred noise of the converter at balance
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ngspice has no periodic noise analysis, so this figure is an estimate from .noise at the balanced
* operating point, with the latch held in reset.

* SUPPLY, TAPS AND REFERENCE
vsupply VDD 0 {vdd}
vtaph TAPH 0 {vdd-2m}
vdrop TAPH TAPL dc 10m ac 1
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
* The blocks are wired as in gr_analog, so each block's noise can be read by its instance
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

* SHARE BY BLOCK, OFF IN CI
.param by_block=0
.csparam by_block_flag={by_block}

* SOLVER
* KLU gives wrong results in .noise, so the sparse solver is forced
.options sparse

* RESISTOR NOISE CHECK
* A lone Rs unit fed by a test current, so the deck shows that rppd is noisy in .noise
icheck 0 RCHECK dc 1u ac 1
xrcheck RCHECK 0 0 rppd w=2u l=7.47u

.control
set num_threads=1

* BALANCE POINT
* The search sets the operating point only, and its result goes to a log because the figures
* come from the written sweep.
dc vdrop 5m 15m 0.1m
wrdata noise_sweep.dat v(prep) v(pren)
let outdiff = v(prep)-v(pren)
let balance_drop = 0
meas dc balance_drop when outdiff=0 > search.log
if balance_drop < 5.1m
  echo "no balance point found"
  quit 1
end
alter vdrop dc=$&balance_drop

op
wrdata noise_op.dat v(outp) v(outn) v(prep) v(pren) v(vdd) v(xpreamp.tail) v(rcheck)

* GAIN AT 1 kHz
ac lin 1 1k 1k
wrdata noise_gain.dat v(prep) v(pren) v(outp) v(outn)

* FRONT-END POLE
ac dec 40 10k 100meg
wrdata noise_frontend.dat v(outp) v(outn)

* INTEGRATED NOISE
* The band runs from 0.1 Hz, a reading taken within 10 s of the trim, to well past the front-end pole
noise v(prep,pren) vdrop dec 10 0.1 1g 1
wrdata noise_total.dat onoise_total

* CONTRIBUTION BY BLOCK
* Run with by_block = 1 on the schematics only, because extracted devices carry the names that
* the layouts give them. ngspice names every noise part of a device. The device totals of the
* OSDI models are wrong, so the parts are summed. Each block is named by its devices, and the
* front end and the DAC are what remains, together.
if by_block_flag > 0
  set appendwrite
  foreach dev xpreamp.xminp xpreamp.xminn xpreamp.xmtail
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_preamp.dat onoise_total_n.{$dev}.nsg13_lv_pmos_{$part}
    end
  end
  foreach dev xpreamp.xrloadp xpreamp.xrloadn
    set part = "onoise_total_n.{$dev}.nr1_body 1/f noise"
    wrdata noise_preamp.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_body thermal noise"
    wrdata noise_preamp.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 1 parasitic shot noise"
    wrdata noise_preamp.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 1 resistance thermal noise"
    wrdata noise_preamp.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 2 parasitic shot noise"
    wrdata noise_preamp.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 2 resistance thermal noise"
    wrdata noise_preamp.dat "$part"
  end
  foreach dev xlatch.xmclkn xlatch.xmcna xlatch.xmcnb xlatch.xmian xlatch.xmibn xlatch.xmon xlatch.xmq3 xlatch.xmq4 xlatch.xmqb3 xlatch.xmqb4 xlatch.xmroa xlatch.xmrob xlatch.xmrxa xlatch.xmrxb xlatchbuf.xn0 xlatchbuf.xn1 xcmp.xn0 xcmp.xn1
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_latch.dat onoise_total_n.{$dev}.nsg13_lv_nmos_{$part}
    end
  end
  foreach dev xlatch.xmclkp xlatch.xmcpa xlatch.xmcpb xlatch.xmiap xlatch.xmibp xlatch.xminn xlatch.xminp xlatch.xmop xlatch.xmq1 xlatch.xmq2 xlatch.xmqb1 xlatch.xmqb2 xlatch.xmtail xlatchbuf.xp0 xlatchbuf.xp1 xcmp.xp0 xcmp.xp1
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_latch.dat onoise_total_n.{$dev}.nsg13_lv_pmos_{$part}
    end
  end
  foreach dev xbias.xmcas xbias.xmcdb xbias.xmcdt xbias.xmdio xbias.xmdio_foot xbias.xmfa xbias.xmfb xbias.xmkic xbias.xmkic_foot xbias.xmla xbias.xmlb xbias.xmsen xbias.xmsen_foot xbias.xmsnk xbias.xmsnk_a xbias.xmsnk_b
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_bias.dat onoise_total_n.{$dev}.nsg13_lv_nmos_{$part}
    end
  end
  foreach dev xbias.xmcsr xbias.xmia xbias.xmib xbias.xmot xbias.xmpa xbias.xmpb xbias.xmpua xbias.xmpub xbias.xmref xbias.xmrep xbias.xmsrc
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_bias.dat onoise_total_n.{$dev}.nsg13_lv_pmos_{$part}
    end
  end
  foreach dev xbias.xrr1 xbias.xrr2 xbias.xrr3 xbias.xrr4 xbias.xrr5 xbias.xrr6 xbias.xrr7 xbias.xrr8 xbias.xrr9 xbias.xrr10 xbias.xrr11 xbias.xrr12 xbias.xrr13 xbias.xrr14 xbias.xrr15 xbias.xrr16 xbias.xrr17 xbias.xrr18 xbias.xrr19 xbias.xrr20 xbias.xrr21 xbias.xrr22 xbias.xrr23 xbias.xrr24 xbias.xrr25 xbias.xrr26 xbias.xrr27 xbias.xrr28 xbias.xrr29 xbias.xrr30 xbias.xrr31 xbias.xrr32 xbias.xrr33 xbias.xrr34 xbias.xrr35 xbias.xrr36 xbias.xrr37 xbias.xrr38 xbias.xrr39 xbias.xrr40 xbias.xrrep xbias.xrgate_a xbias.xrgate_b
    set part = "onoise_total_n.{$dev}.nr1_body 1/f noise"
    wrdata noise_bias.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_body thermal noise"
    wrdata noise_bias.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 1 parasitic shot noise"
    wrdata noise_bias.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 1 resistance thermal noise"
    wrdata noise_bias.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 2 parasitic shot noise"
    wrdata noise_bias.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 2 resistance thermal noise"
    wrdata noise_bias.dat "$part"
  end
  foreach dev xtrim.xdrive0_n xtrim.xdrive1_n xtrim.xdrive2_n xtrim.xdrive3_n xtrim.xdrive4_n xtrim.xinvert0_n xtrim.xinvert1_n xtrim.xinvert2_n xtrim.xinvert3_n xtrim.xinvert4_n xtrim.xgl0 xtrim.xgl1 xtrim.xgl2 xtrim.xgl3 xtrim.xgl4 xtrim.xgh0 xtrim.xgh1 xtrim.xgh2 xtrim.xgh3 xtrim.xgh4 xtrim.xgh_fixed xtrim.xtail_a xtrim.xtail_b xtrim.xtail_top xtrim.xunit0 xtrim.xunit1 xtrim.xunit2 xtrim.xunit3 xtrim.xunit4 xtrim.xunit_fixed xt4.xn0 xt4.xn1 xt3.xn0 xt3.xn1 xt2.xn0 xt2.xn1 xt1.xn0 xt1.xn1 xt0.xn0 xt0.xn1
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_trim.dat onoise_total_n.{$dev}.nsg13_lv_nmos_{$part}
    end
  end
  foreach dev xtrim.xdrive0_p xtrim.xdrive1_p xtrim.xdrive2_p xtrim.xdrive3_p xtrim.xdrive4_p xtrim.xinvert0_p xtrim.xinvert1_p xtrim.xinvert2_p xtrim.xinvert3_p xtrim.xinvert4_p xt4.xp0 xt4.xp1 xt3.xp0 xt3.xp1 xt2.xp0 xt2.xp1 xt1.xp0 xt1.xp1 xt0.xp0 xt0.xp1
    foreach part flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
      wrdata noise_trim.dat onoise_total_n.{$dev}.nsg13_lv_pmos_{$part}
    end
  end
  foreach dev xtrim.xrgh xtrim.xrgl
    set part = "onoise_total_n.{$dev}.nr1_body 1/f noise"
    wrdata noise_trim.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_body thermal noise"
    wrdata noise_trim.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 1 parasitic shot noise"
    wrdata noise_trim.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 1 resistance thermal noise"
    wrdata noise_trim.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 2 parasitic shot noise"
    wrdata noise_trim.dat "$part"
    set part = "onoise_total_n.{$dev}.nr1_end 2 resistance thermal noise"
    wrdata noise_trim.dat "$part"
  end
  unset appendwrite
end

* ONE Rs UNIT
noise v(rcheck) icheck lin 1 100k 100k
wrdata noise_rs.dat onoise_spectrum
.endc
.end
