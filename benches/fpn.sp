Column fixed-pattern noise: a dark and a half-scale row of one mismatch sample

* The pixel and the ramp stay nominal, because a column's mean over its rows
* averages the pixels' own offsets and every column shares the ramp.
.param mm_pixel=0 mm_ramp=0
.include column_row.inc

Vstart start_a 0 pwl(0 0 40n 0 40.3n {vddl} 80n {vddl} 80.3n 0 6.04u 0 6.0403u {vddl} 6.08u {vddl} 6.0803u 0)
Vgain gain_hi_a 0 {vddl}

Ipd pd 0 pwl(0 0 6.1u 0 6.1005u {0.5*q_fs/200n} 6.3u {0.5*q_fs/200n} 6.3005u 0)

.tran 0.1n 9.8u 0 0.9n
