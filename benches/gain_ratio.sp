Column gain ratio: one row in each gain

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* a high-gain row at 90 percent of its full scale, then a low-gain row at 90 percent of its own
Vstart start_a 0 pwl(0 0 40n 0 40.3n {vddl} 80n {vddl} 80.3n 0 6.04u 0 6.0403u {vddl} 6.08u {vddl} 6.0803u 0)
Vgain gain_hi_a 0 pwl(0 {vddl} 6u {vddl} 6.0003u 0)

Ipd pd 0 pwl(0 0 0.1u 0 0.1005u {0.9*q_fs/200n} 0.3u {0.9*q_fs/200n} 0.3005u 0
+ 6.1u 0 6.1005u {3.6*q_fs/200n} 6.3u {3.6*q_fs/200n} 6.3005u 0)

.tran 0.1n 11.5u 0 0.9n
