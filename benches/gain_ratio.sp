Column gain ratio: one row in each gain

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* a high-gain row at 90 percent of its full scale, then a low-gain row at 90 percent of its own
Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.5u 0 8.5003u {vddl} 8.54u {vddl} 8.5403u 0)
Vgain gain_hi_a 0 pwl(0 {vddl} 8.4u {vddl} 8.4003u 0)

Ipd xpd.well 0 pwl(0 0
+ 2.56u 0 2.5605u {0.9*q_fs/200n} 2.76u {0.9*q_fs/200n} 2.7605u 0
+ 8.56u 0 8.5605u {3.6*q_fs/200n} 8.76u {3.6*q_fs/200n} 8.7605u 0)

.csparam tstop=14.4u tlast=10.15u
