gemrail settle: DAC steps at the decision instants, front end to latch
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice

* SUPPLY, STRAP AT 10.00 mV, REFERENCE
vsup vdd 0 {vdd}
vtaph taph 0 {vdd-2m}
* The drop rises by 4 and then 8 LSB at the settled code 256, so the bench takes its LSB
* from a known input step. A DAC step near mid-code is as wide as the carry error there.
vdrop taph tapl pwl(0 10m 36u 10m 36.1u 10.15625m 39u 10.15625m 39.1u 10.3125m 42u 10.3125m 42.1u 10m)
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 1p

* CONVERTER
* The bench drives the DAC, trim and LATCH inputs in place of the logic.
xdut vdd 0 taph tapl vref dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch cmp gr_analog
xcmp cmp_load cmp vdd 0 sg13g2_buf_1

* TRIM at c = 16
xt4 t4 vdd vdd 0 sg13g2_buf_1
xt3 t3 0 vdd 0 sg13g2_buf_1
xt2 t2 0 vdd 0 sg13g2_buf_1
xt1 t1 0 vdd 0 sg13g2_buf_1
xt0 t0 0 vdd 0 sg13g2_buf_1

* DAC CODE SEQUENCE
* 64, 256 (MSB slot), 448, 256 (MSB slot), 128, 256 (bit slot), 384, 256 (bit slot), 255
* Steps at 3, 9, 12, 18, 21, 27, 30 and 42 us, 1 ns edges into kit buffers
vd8 ld8 0 pwl(0 0 3u 0 3.001u {vdd} 18u {vdd} 18.001u 0 21u 0 21.001u {vdd} 42u {vdd} 42.001u 0)
vd7 ld7 0 pwl(0 0 9u 0 9.001u {vdd} 12u {vdd} 12.001u 0 18u 0 18.001u {vdd} 21u {vdd} 21.001u 0 27u 0 27.001u {vdd} 30u {vdd} 30.001u 0 42u 0 42.001u {vdd})
vd6 ld6 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 9u 0 9.001u {vdd} 12u {vdd} 12.001u 0 42u 0 42.001u {vdd})
vd5 ld5 0 pwl(0 0 42u 0 42.001u {vdd})
vd4 ld4 0 pwl(0 0 42u 0 42.001u {vdd})
vd3 ld3 0 pwl(0 0 42u 0 42.001u {vdd})
vd2 ld2 0 pwl(0 0 42u 0 42.001u {vdd})
vd1 ld1 0 pwl(0 0 42u 0 42.001u {vdd})
vd0 ld0 0 pwl(0 0 42u 0 42.001u {vdd})
xb8 dac8 ld8 vdd 0 sg13g2_buf_1
xb7 dac7 ld7 vdd 0 sg13g2_buf_1
xb6 dac6 ld6 vdd 0 sg13g2_buf_1
xb5 dac5 ld5 vdd 0 sg13g2_buf_1
xb4 dac4 ld4 vdd 0 sg13g2_buf_1
xb3 dac3 ld3 vdd 0 sg13g2_buf_1
xb2 dac2 ld2 vdd 0 sg13g2_buf_1
xb1 dac1 ld1 vdd 0 sg13g2_buf_1
xb0 dac0 ld0 vdd 0 sg13g2_buf_1

* LATCH
* Rises 1.875 us after an MSB-slot step and 875 ns after a bit-slot step, high for 125 ns.
vlatch llatch 0 pwl(0 0 4.875u 0 4.876u {vdd} 5u {vdd} 5.001u 0
+ 13.875u 0 13.876u {vdd} 14u {vdd} 14.001u 0
+ 21.875u 0 21.876u {vdd} 22u {vdd} 22.001u 0
+ 30.875u 0 30.876u {vdd} 31u {vdd} 31.001u 0)
xbl latch llatch vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(xdut.prep) v(xdut.pren)
tran 1n 45u 0 10n
wrdata settle.dat v(xdut.prep) v(xdut.pren)
.endc
.end
