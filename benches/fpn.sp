Column fixed-pattern noise: a dark and a half-scale row of one mismatch sample

* The pixel and the ramp stay nominal, because a column's mean over its rows
* averages the pixels' own offsets and every column shares the ramp.
.param mm_pixel=0 mm_ramp=0
.include column_row.inc

Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.5u 0 8.5003u {vddl} 8.54u {vddl} 8.5403u 0)
Vgain gain_hi_a 0 {vddl}

Ipd xpd.well 0 pwl(0 0
+ 8.56u 0 8.5605u {0.5*q_fs/200n} 8.76u {0.5*q_fs/200n} 8.7605u 0)

.csparam tstop=12.5u tlast=10.15u
