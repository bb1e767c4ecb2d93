gemrail trim step bench: gate offset of the trim at every code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY, TAPS AND REFERENCE
vsupply VDD 0 {vdd}
vtaph TAPH 0 {vdd-2m}
vdrop TAPH TAPL 10m
vreference REFIN 0 {vref}
rreference REFIN VREF 1k
creference VREF 0 1p

* CIRCUIT
* The front-end pair gates load GH and GL, and gr_bias supplies VB and NBIAS
xfrontend TAPH TAPL SH SL GH GL OUTP OUTN 0 gr_frontend
xdac SH VDD DAC8 DAC7 DAC6 DAC5 DAC4 DAC3 DAC2 DAC1 DAC0 NBIAS VDD 0 gr_dac
xtrim VB GH GL T4 T3 T2 T1 T0 NBIAS VDD 0 gr_trim
xbias VREF TAPL VB NBIAS PBIAS VDD 0 gr_bias

* DAC AT CODE 256
xd8 DAC8 VDD VDD 0 sg13g2_buf_1
xd7 DAC7 0 VDD 0 sg13g2_buf_1
xd6 DAC6 0 VDD 0 sg13g2_buf_1
xd5 DAC5 0 VDD 0 sg13g2_buf_1
xd4 DAC4 0 VDD 0 sg13g2_buf_1
xd3 DAC3 0 VDD 0 sg13g2_buf_1
xd2 DAC2 0 VDD 0 sg13g2_buf_1
xd1 DAC1 0 VDD 0 sg13g2_buf_1
xd0 DAC0 0 VDD 0 sg13g2_buf_1

* TRIM CODE
* COUNT steps through the codes a quarter above each integer, and each pin takes its bit of the
* count through a kit buffer.
vcount COUNT 0 0
bcode4 CODE4 0 V = {vdd} * (floor(V(COUNT) / 16) - 2 * floor(V(COUNT) / 32))
bcode3 CODE3 0 V = {vdd} * (floor(V(COUNT) / 8) - 2 * floor(V(COUNT) / 16))
bcode2 CODE2 0 V = {vdd} * (floor(V(COUNT) / 4) - 2 * floor(V(COUNT) / 8))
bcode1 CODE1 0 V = {vdd} * (floor(V(COUNT) / 2) - 2 * floor(V(COUNT) / 4))
bcode0 CODE0 0 V = {vdd} * (floor(V(COUNT)) - 2 * floor(V(COUNT) / 2))
xt4 T4 CODE4 VDD 0 sg13g2_buf_1
xt3 T3 CODE3 VDD 0 sg13g2_buf_1
xt2 T2 CODE2 VDD 0 sg13g2_buf_1
xt1 T1 CODE1 VDD 0 sg13g2_buf_1
xt0 T0 CODE0 VDD 0 sg13g2_buf_1

.control
set num_threads=1
dc vcount 0.25 31.25 1
wrdata trim_sweep.dat v(gh) v(gl) v(vb) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
