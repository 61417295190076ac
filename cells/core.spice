* Column amplifier, summing node and comparator
.subckt core col ramp az_amp az_amp_b gain gain_b az_cmp az_cmp_b ibias_amp pbias_amp pbias_amp_f ibias_cmp ibias_cmp_f cmp vdda vddl vss

Xamp col out az_amp az_amp_b gain gain_b ibias_amp pbias_amp pbias_amp_f vdda vss colamp

* summing capacitors, 2 Cu each so x sees half of each swing
* x on the top plates, away from the substrate; 800 um2 a side matches Ca/Cr to 0.05%
XCa1 x out cap_cmim w=6.67u l=30u
XCa2 x out cap_cmim w=6.67u l=30u
XCa3 x out cap_cmim w=6.67u l=30u
XCa4 x out cap_cmim w=6.67u l=30u
XCr1 x ramp cap_cmim w=6.67u l=30u
XCr2 x ramp cap_cmim w=6.67u l=30u
XCr3 x ramp cap_cmim w=6.67u l=30u
XCr4 x ramp cap_cmim w=6.67u l=30u

Xcmp x az_cmp az_cmp_b ibias_cmp ibias_cmp_f cmp vddl vss comparator
.ends core
