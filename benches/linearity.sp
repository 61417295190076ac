Column linearity: five high-gain rows from 5 to 85 percent of full scale

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

* five rows in high gain
Vstart start_a 0 pwl(0 0
+ 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0
+ 8.5u 0 8.5003u {vddl} 8.54u {vddl} 8.5403u 0
+ 14.5u 0 14.5003u {vddl} 14.54u {vddl} 14.5403u 0
+ 20.5u 0 20.5003u {vddl} 20.54u {vddl} 20.5403u 0
+ 26.5u 0 26.5003u {vddl} 26.54u {vddl} 26.5403u 0)
Vgain gain_hi_a 0 {vddl}

* signal charge of each row, collected before its transfer
Ipd xpd.well 0 pwl(0 0
+ 2.56u 0 2.5605u {0.05*q_fs/200n} 2.76u {0.05*q_fs/200n} 2.7605u 0
+ 8.56u 0 8.5605u {0.25*q_fs/200n} 8.76u {0.25*q_fs/200n} 8.7605u 0
+ 14.56u 0 14.5605u {0.45*q_fs/200n} 14.76u {0.45*q_fs/200n} 14.7605u 0
+ 20.56u 0 20.5605u {0.65*q_fs/200n} 20.76u {0.65*q_fs/200n} 20.7605u 0
+ 26.56u 0 26.5605u {0.85*q_fs/200n} 26.76u {0.85*q_fs/200n} 26.7605u 0)

.csparam tstop=32.1u tlast=28.15u
