* Column amplifier, summing node and comparator
.subckt core col ramp az_amp az_amp_b gain gain_b az_cmp az_cmp_b ibias_amp ibias_cmp cmp vdda vddl vss

Xamp col out az_amp az_amp_b gain gain_b ibias_amp vdda vss colamp

* summing capacitors, 2 Cu each so x sees half of each swing
* x on the top plates, away from the substrate
XCa1 x out cap_cmim w=14.14u l=14.14u
XCa2 x out cap_cmim w=14.14u l=14.14u
XCr1 x ramp cap_cmim w=14.14u l=14.14u
XCr2 x ramp cap_cmim w=14.14u l=14.14u

Xcmp x az_cmp az_cmp_b ibias_cmp cmp vddl vss comparator

* estimated wire loads
Cw_out out vss 10f
Cw_x x vss 5f
.ends core
