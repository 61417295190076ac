Column conversion: a dark and a mid-scale high-gain row

.param mm_pixel=1 mm_ramp=1

.include column_row.inc

* two rows in high gain
Vstart start_a 0 pwl(0 0 40n 0 40.3n {vddl} 80n {vddl} 80.3n 0 6.04u 0 6.0403u {vddl} 6.08u {vddl} 6.0803u 0)
Vgain gain_hi_a 0 {vddl}

* signal charge of the second row, collected before its transfer
Ipd pd 0 pwl(0 0 6.1u 0 6.1005u {0.5*q_fs/200n} 6.3u {0.5*q_fs/200n} 6.3005u 0)

.tran 0.1n 9.9u 0 0.9n

* column power over the whole first row
.meas tran vdda_ua avg i(Vdda) from=40n to=6.04u
.meas tran vddl_ua avg i(Vddl) from=40n to=6.04u
.meas tran column_uw param='-(vdda_ua*vdd + vddl_ua*vddl)*1e6'
