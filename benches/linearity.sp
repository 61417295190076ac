Column linearity: five high-gain rows from 5 to 85 percent of full scale

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* five rows in high gain
Vstart start_a 0 pwl(0 0 40n 0 40.3n {vddl} 80n {vddl} 80.3n 0
+ 6.04u 0 6.0403u {vddl} 6.08u {vddl} 6.0803u 0
+ 12.04u 0 12.0403u {vddl} 12.08u {vddl} 12.0803u 0
+ 18.04u 0 18.0403u {vddl} 18.08u {vddl} 18.0803u 0
+ 24.04u 0 24.0403u {vddl} 24.08u {vddl} 24.0803u 0)
Vgain gain_hi_a 0 {vddl}

* signal charge of each row, collected before its transfer
Ipd pd 0 pwl(0 0
+ 0.1u 0 0.1005u {0.05*q_fs/200n} 0.3u {0.05*q_fs/200n} 0.3005u 0
+ 6.1u 0 6.1005u {0.25*q_fs/200n} 6.3u {0.25*q_fs/200n} 6.3005u 0
+ 12.1u 0 12.1005u {0.45*q_fs/200n} 12.3u {0.45*q_fs/200n} 12.3005u 0
+ 18.1u 0 18.1005u {0.65*q_fs/200n} 18.3u {0.65*q_fs/200n} 18.3005u 0
+ 24.1u 0 24.1005u {0.85*q_fs/200n} 24.3u {0.85*q_fs/200n} 24.3005u 0)

.tran 0.1n 29.4u 0 0.9n
