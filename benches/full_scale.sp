Column full scale: one high-gain row at the nominal full scale

.param mm_pixel=1 mm_ramp=1
.include column_row.inc

Vstart start_a 0 pwl(0 0 2.5u 0 2.5003u {vddl} 2.54u {vddl} 2.5403u 0)
Vgain gain_hi_a 0 {vddl}

* full-scale charge, collected before the transfer
Ipd xpd.well 0 pwl(0 0 2.56u 0 2.5605u {q_fs/200n} 2.76u {q_fs/200n} 2.7605u 0)

* Run past the end of the signal ramp at 8.48 us, where the logic latches over.
.csparam tstop=8.52u tlast=8.5u
