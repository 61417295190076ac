Column gain ratio: one row in each gain, then a dark high-gain row

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* A high-gain row at 90 percent of its full scale, a low-gain row at 90 percent
* of its own and a dark high-gain row. Each change of range adds the logic's
* 300 ns gain settling phase to its row.
Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.5u 0 8.5003u {vddl} 8.54u {vddl} 8.5403u 0
+ 14.9u 0 14.9003u {vddl} 14.94u {vddl} 14.9403u 0)
Vgain gain_hi_a 0 pwl(0 {vddl} 8.4u {vddl} 8.4003u 0 14.8u 0 14.8003u {vddl})

Ipd xpd.well 0 pwl(0 0
+ 2.56u 0 2.5605u {0.9*q_fs/200n} 2.76u {0.9*q_fs/200n} 2.7605u 0
+ 8.56u 0 8.5605u {3.6*q_fs/200n} 8.76u {3.6*q_fs/200n} 8.7605u 0)

.csparam tstop=17.6u tlast=16.86u
