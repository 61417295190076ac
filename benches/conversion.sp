Column conversion: a dark and a mid-scale high-gain row

.param mm_pixel=1 mm_ramp=1

.include column_row.inc

* two rows in high gain
Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.5u 0 8.5003u {vddl} 8.54u {vddl} 8.5403u 0)
Vgain gain_hi_a 0 {vddl}

* signal charge of the second row, collected before its transfer
Ipd xpd.well 0 pwl(0 0
+ 8.56u 0 8.5605u {0.5*q_fs/200n} 8.76u {0.5*q_fs/200n} 8.7605u 0)

.csparam tstop=12.6u tlast=10.15u
