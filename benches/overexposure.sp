Column over-exposure: two dark rows, a row at five times full scale, a dark row

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* The step control's charge tolerance is 0.1 fC, not the default 10 fC,
* because the lag rests on the attocoulombs that the transfer gate returns to
* the photodiode when it closes (doc/failures/photodiode-well-step.md).
.option chgtol=1e-16

Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.5u 0 8.5003u {vddl} 8.54u {vddl} 8.5403u 0
+ 14.5u 0 14.5003u {vddl} 14.54u {vddl} 14.5403u 0
+ 20.5u 0 20.5003u {vddl} 20.54u {vddl} 20.5403u 0)
Vgain gain_hi_a 0 {vddl}

* five times the full-scale charge in the third row
Ipd xpd.well 0 pwl(0 0
+ 14.56u 0 14.5605u {5*q_fs/200n} 14.76u {5*q_fs/200n} 14.7605u 0)

.csparam tstop=24.4u tlast=22.15u
