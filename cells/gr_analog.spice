.subckt gr_analog VDD VSS TAPH TAPL VREF DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0
+ T4 T3 T2 T1 T0 LATCH CMP

* BLOCKS
xfe TAPH TAPL SH SL GH GL OUTP OUTN VSS gr_frontend
xdac SH VDD DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 NBIAS VDD VSS gr_dac
xtrim VB GH GL T4 T3 T2 T1 T0 NBIAS VDD VSS gr_trim
xbias VREF TAPL VB NBIAS PBIAS VDD VSS gr_bias
xpre OUTP OUTN PREP PREN PBIAS VDD VSS gr_preamp
xlatch PREP PREN LATCH CMP VDD VSS gr_latch

.ends gr_analog
