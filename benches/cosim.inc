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

* Kit buffers stand for the logic's output drivers.
xbd8 dac8 l_dac8 vdd_ip 0 sg13g2_buf_1
xbd7 dac7 l_dac7 vdd_ip 0 sg13g2_buf_1
xbd6 dac6 l_dac6 vdd_ip 0 sg13g2_buf_1
xbd5 dac5 l_dac5 vdd_ip 0 sg13g2_buf_1
xbd4 dac4 l_dac4 vdd_ip 0 sg13g2_buf_1
xbd3 dac3 l_dac3 vdd_ip 0 sg13g2_buf_1
xbd2 dac2 l_dac2 vdd_ip 0 sg13g2_buf_1
xbd1 dac1 l_dac1 vdd_ip 0 sg13g2_buf_1
xbd0 dac0 l_dac0 vdd_ip 0 sg13g2_buf_1
xbt4 t4 l_t4 vdd_ip 0 sg13g2_buf_1
xbt3 t3 l_t3 vdd_ip 0 sg13g2_buf_1
xbt2 t2 l_t2 vdd_ip 0 sg13g2_buf_1
xbt1 t1 l_t1 vdd_ip 0 sg13g2_buf_1
xbt0 t0 l_t0 vdd_ip 0 sg13g2_buf_1
xbl latch l_latch vdd_ip 0 sg13g2_buf_1
xbc cmp_buf cmp vdd_ip 0 sg13g2_buf_1

* CODE AND DAC READOUT
bcode code 0 v=(v(code8)>{vdd/2}?256:0)+(v(code7)>{vdd/2}?128:0)+(v(code6)>{vdd/2}?64:0)
+ +(v(code5)>{vdd/2}?32:0)+(v(code4)>{vdd/2}?16:0)+(v(code3)>{vdd/2}?8:0)
+ +(v(code2)>{vdd/2}?4:0)+(v(code1)>{vdd/2}?2:0)+(v(code0)>{vdd/2}?1:0)
bdac dac_code 0 v=(v(dac8)>{vdd/2}?256:0)+(v(dac7)>{vdd/2}?128:0)+(v(dac6)>{vdd/2}?64:0)
+ +(v(dac5)>{vdd/2}?32:0)+(v(dac4)>{vdd/2}?16:0)+(v(dac3)>{vdd/2}?8:0)
+ +(v(dac2)>{vdd/2}?4:0)+(v(dac1)>{vdd/2}?2:0)+(v(dac0)>{vdd/2}?1:0)

* CONVERTER
xdut vdd_ip 0 taph tapl vref dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 t4 t3 t2 t1 t0 latch cmp gr_analog
