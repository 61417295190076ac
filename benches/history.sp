Column reset history: a half-scale row after bright rows and after a dark row

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* The step control's charge tolerance is 0.1 fC, as in the over-exposure
* bench, because the row after the bright rows carries the charge that the
* transfer gate returns to the photodiode when it closes
* (doc/failures/photodiode-well-step.md).
.option chgtol=1e-16

* Rows: low-gain dark, low gain at half the high-gain full scale, three
* low-gain rows at 90 % of their range, high-gain half scale, high-gain dark
* and high-gain half scale again. The first and the sixth row change the gain
* range, which adds 75 counts, so they get 6.3 us.
Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.8u 0 8.8003u {vddl} 8.84u {vddl} 8.8403u 0
+ 14.8u 0 14.8003u {vddl} 14.84u {vddl} 14.8403u 0
+ 20.8u 0 20.8003u {vddl} 20.84u {vddl} 20.8403u 0
+ 26.8u 0 26.8003u {vddl} 26.84u {vddl} 26.8403u 0
+ 32.8u 0 32.8003u {vddl} 32.84u {vddl} 32.8403u 0
+ 39.1u 0 39.1003u {vddl} 39.14u {vddl} 39.1403u 0
+ 45.1u 0 45.1003u {vddl} 45.14u {vddl} 45.1403u 0)
Vgain gain_hi_a 0 pwl(0 0 32.7u 0 32.7003u {vddl})

* signal charge of each row, collected before its transfer
Ipd xpd.well 0 pwl(0 0
+ 8.86u 0 8.8605u {0.5*q_fs/200n} 9.06u {0.5*q_fs/200n} 9.0605u 0
+ 14.86u 0 14.8605u {3.6*q_fs/200n} 15.06u {3.6*q_fs/200n} 15.0605u 0
+ 20.86u 0 20.8605u {3.6*q_fs/200n} 21.06u {3.6*q_fs/200n} 21.0605u 0
+ 26.86u 0 26.8605u {3.6*q_fs/200n} 27.06u {3.6*q_fs/200n} 27.0605u 0
+ 32.86u 0 32.8605u {0.5*q_fs/200n} 33.06u {0.5*q_fs/200n} 33.0605u 0
+ 45.16u 0 45.1605u {0.5*q_fs/200n} 45.36u {0.5*q_fs/200n} 45.3605u 0)

.csparam tstop=51.1u tlast=46.75u
