* Image-sensor column
.subckt column vdda vddl vddd vss pd tx rst rd sel ibias_load ibias_amp ibias_cmp
+ az_amp_d az_cmp_d gain_d bias_bypass_d cmp col ramp mm_pixel=1

* signal path
Xpixel vdda pd tx rst rd sel col vss pixel mm=mm_pixel
Xload col ibias_load bypass bypass_b vdda vss colload
Xcore col ramp az_amp az_amp_b gain gain_b az_cmp az_cmp_b ibias_amp pbias_amp pbias_amp_f ibias_cmp ibias_cmp_f
+ cmp_raw vdda vddl vss core
Xfilter pbias_amp pbias_amp_f ibias_cmp ibias_cmp_f az_amp az_amp_b az_cmp az_cmp_b vdda vss biasfilter

* phase buffers on the logic supply
Xbuf_az_amp az_amp_l az_amp_d vddd vss sg13g2_buf_1
Xbuf_gain gain_l gain_d vddd vss sg13g2_buf_1
Xbuf_az_cmp az_cmp az_cmp_d vddd vss sg13g2_buf_1
Xinv_az_cmp az_cmp_b az_cmp_d vddd vss sg13g2_inv_1
Xbuf_cmp cmp cmp_raw vddd vss sg13g2_buf_1
Xbuf_bypass bypass_l bias_bypass_d vddd vss sg13g2_buf_1

* level shifters
Xls_az_amp az_amp_l az_amp az_amp_b vddd vdda vss levelshift
Xls_gain gain_l gain gain_b vddd vdda vss levelshift
Xls_bypass bypass_l bypass bypass_b vddd vdda vss levelshift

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
