gemrail power blocks: one conversion at 10 mV with every block on a supply of its own
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/supply.inc
.include $ROOT/benches/strap.inc

* INPUT
* 20 mA through the 0.5 ohm strap, trim pins at c = 16, as the power bench runs it.
vrail_set rail_set 0 dc 20m
vtin4 tin4 0 {vdd}
vtin3 tin3 0 0
vtin2 tin2 0 0
vtin1 tin1 0 0
vtin0 tin0 0 0

* LOGIC
.model gr_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gr_sar.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
abr_in [clk rst_n cmp tin4 tin3 tin2 tin1 tin0] [d_clk d_rst_n d_cmp d_tin4 d_tin3 d_tin2 d_tin1 d_tin0] to_logic
asar [d_clk d_rst_n d_cmp d_tin4 d_tin3 d_tin2 d_tin1 d_tin0]
+ [d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_t4 d_t3 d_t2 d_t1 d_t0 d_latch
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done] gr_sar
abr_out [d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_t4 d_t3 d_t2 d_t1 d_t0 d_latch]
+ [l_dac8 l_dac7 l_dac6 l_dac5 l_dac4 l_dac3 l_dac2 l_dac1 l_dac0 l_t4 l_t3 l_t2 l_t1 l_t0 l_latch] to_analog
abr_code [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [code8 code7 code6 code5 code4 code3 code2 code1 code0 done] to_analog

* OUTPUT DRIVERS
xbd8 dac8 l_dac8 vdd_drv 0 sg13g2_buf_1
xbd7 dac7 l_dac7 vdd_drv 0 sg13g2_buf_1
xbd6 dac6 l_dac6 vdd_drv 0 sg13g2_buf_1
xbd5 dac5 l_dac5 vdd_drv 0 sg13g2_buf_1
xbd4 dac4 l_dac4 vdd_drv 0 sg13g2_buf_1
xbd3 dac3 l_dac3 vdd_drv 0 sg13g2_buf_1
xbd2 dac2 l_dac2 vdd_drv 0 sg13g2_buf_1
xbd1 dac1 l_dac1 vdd_drv 0 sg13g2_buf_1
xbd0 dac0 l_dac0 vdd_drv 0 sg13g2_buf_1
xbt4 t4 l_t4 vdd_drv 0 sg13g2_buf_1
xbt3 t3 l_t3 vdd_drv 0 sg13g2_buf_1
xbt2 t2 l_t2 vdd_drv 0 sg13g2_buf_1
xbt1 t1 l_t1 vdd_drv 0 sg13g2_buf_1
xbt0 t0 l_t0 vdd_drv 0 sg13g2_buf_1
xbl latch l_latch vdd_drv 0 sg13g2_buf_1
xbc cmp_buf cmp vdd_drv 0 sg13g2_buf_1

bcode code 0 v=(v(code8)>{vdd/2}?256:0)+(v(code7)>{vdd/2}?128:0)+(v(code6)>{vdd/2}?64:0)
+ +(v(code5)>{vdd/2}?32:0)+(v(code4)>{vdd/2}?16:0)+(v(code3)>{vdd/2}?8:0)
+ +(v(code2)>{vdd/2}?4:0)+(v(code1)>{vdd/2}?2:0)+(v(code0)>{vdd/2}?1:0)
bdac dac_code 0 v=(v(dac8)>{vdd/2}?256:0)+(v(dac7)>{vdd/2}?128:0)+(v(dac6)>{vdd/2}?64:0)
+ +(v(dac5)>{vdd/2}?32:0)+(v(dac4)>{vdd/2}?16:0)+(v(dac3)>{vdd/2}?8:0)
+ +(v(dac2)>{vdd/2}?4:0)+(v(dac1)>{vdd/2}?2:0)+(v(dac0)>{vdd/2}?1:0)

* BLOCKS
* gr_analog's wiring, with a 0 V source in each supply and tap pin. The DAC current at SH comes
* from TAPH through the high Rs, so it is counted apart from the front-end branch.
xfe taph_fe tapl_fe sh sl gh gl outp outn 0 gr_frontend
xdac dac_out dac_dump dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 nbias vdd_dac 0 gr_dac
xtrim vb gh gl t4 t3 t2 t1 t0 nbias vdd_trim 0 gr_trim
xbias vref tapl_bias vb nbias pbias vdd_bias 0 gr_bias
xpre outp outn prep pren pbias vdd_pre 0 gr_preamp
xlatch prep pren latch cmp vdd_latch 0 gr_latch

vfe_taph taph taph_fe 0
vfe_tapl tapl tapl_fe 0
vbias_tapl tapl tapl_bias 0
vdac_out sh dac_out 0
vdac_dump vdd_ip dac_dump 0
vdac_vdd vdd_ip vdd_dac 0
vtrim_vdd vdd_ip vdd_trim 0
vbias_vdd vdd_ip vdd_bias 0
vpre_vdd vdd_ip vdd_pre 0
vlatch_vdd vdd_ip vdd_latch 0
vdrv_vdd vdd_ip vdd_drv 0

.control
set num_threads=1
save v(vdd) v(taph) v(tapl) v(code) v(done) i(vip) i(vtaph) i(vtapl) i(vfe_taph) i(vfe_tapl) i(vbias_tapl) i(vdac_out) i(vdac_dump) i(vdac_vdd) i(vtrim_vdd) i(vbias_vdd) i(vpre_vdd) i(vlatch_vdd) i(vdrv_vdd)
tran 1n 10.3725u 0 10n
wrdata power_blocks.dat v(code) v(done)

* AVERAGES OVER CONVERSION 0
let frontend_w = v(taph) * (i(vfe_taph) - i(vdac_out)) + v(tapl) * i(vfe_tapl)
let dac_w = v(taph) * i(vdac_out) + v(vdd) * (i(vdac_dump) + i(vdac_vdd))
let trim_w = v(vdd) * i(vtrim_vdd)
let bias_w = v(tapl) * i(vbias_tapl) + v(vdd) * i(vbias_vdd)
let preamp_w = v(vdd) * i(vpre_vdd)
let latch_w = v(vdd) * i(vlatch_vdd)
let drivers_w = v(vdd) * i(vdrv_vdd)
let total_w = v(vdd) * i(vip) + v(taph) * i(vtaph) + v(tapl) * i(vtapl)
meas tran frontend_avg avg frontend_w from=312.5n to=10.3125u
meas tran dac_avg avg dac_w from=312.5n to=10.3125u
meas tran trim_avg avg trim_w from=312.5n to=10.3125u
meas tran bias_avg avg bias_w from=312.5n to=10.3125u
meas tran preamp_avg avg preamp_w from=312.5n to=10.3125u
meas tran latch_avg avg latch_w from=312.5n to=10.3125u
meas tran drivers_avg avg drivers_w from=312.5n to=10.3125u
meas tran total_avg avg total_w from=312.5n to=10.3125u
let frontend_uw = frontend_avg * 1e6
let dac_uw = dac_avg * 1e6
let trim_uw = trim_avg * 1e6
let bias_uw = bias_avg * 1e6
let preamp_uw = preamp_avg * 1e6
let latch_uw = latch_avg * 1e6
let drivers_uw = drivers_avg * 1e6
let analog_uw = total_avg * 1e6
let blocks_uw = frontend_uw + dac_uw + trim_uw + bias_uw + preamp_uw + latch_uw + drivers_uw
print frontend_uw dac_uw trim_uw bias_uw preamp_uw latch_uw drivers_uw
print blocks_uw analog_uw
.endc
.end
