* Image-sensor column
.subckt column vdda vddl vddd vdd_ramp vss pd tx rst rd sel ibias_load ibias_amp ibias_cmp iramp vramp0
+ az_amp_d az_cmp_d ramp_rst_d gain_d cmp col ramp mm_pixel=1 mm_ramp=1

* signal path
Xpixel vdda pd tx rst rd sel col vss pixel mm=mm_pixel
Xload col ibias_load vdda vss colload
Xcore col ramp az_amp az_amp_b gain gain_b az_cmp az_cmp_b ibias_amp pbias_amp pbias_amp ibias_cmp ibias_cmp cmp_raw vdda vddl vss core
Xramp iramp vramp0 ramp_rst ramp_rst_b ramp vdd_ramp vss ramp mm=mm_ramp

* phase buffers on the logic supply
Xbuf_az_amp az_amp_l az_amp_d vddd vss sg13g2_buf_1
Xbuf_gain gain_l gain_d vddd vss sg13g2_buf_1
Xbuf_ramp_rst ramp_rst_l ramp_rst_d vddd vss sg13g2_buf_1
Xbuf_az_cmp az_cmp az_cmp_d vddd vss sg13g2_buf_1
Xinv_az_cmp az_cmp_b az_cmp_d vddd vss sg13g2_inv_1
Xbuf_cmp cmp cmp_raw vddd vss sg13g2_buf_1

* level shifters
Xls_az_amp az_amp_l az_amp az_amp_b vddd vdda vss levelshift
Xls_gain gain_l gain gain_b vddd vdda vss levelshift
Xls_ramp_rst ramp_rst_l ramp_rst ramp_rst_b vddd vdd_ramp vss levelshift

* estimated wire loads
Cw_ramp ramp vss 30f
Cw_az_amp az_amp vss 10f
Cw_az_amp_b az_amp_b vss 10f
Cw_gain gain vss 10f
Cw_gain_b gain_b vss 10f
Cw_az_cmp az_cmp vss 10f
Cw_az_cmp_b az_cmp_b vss 10f
Cw_cmp cmp vss 5f
.ends column
