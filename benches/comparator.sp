Comparator delay after auto-zero

.include cells/core.spice

* supplies and references
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Iref vdda ibias 1u
Iamp vdda ibias_amp 1u

* amplifier held in reset at high gain, so its output stays at its reset level
Vaz_amp az_amp 0 {vdd}
Vaz_amp_b az_amp_b 0 0
Vgain gain 0 {vdd}
Vgain_b gain_b 0 0
Vcol col_src 0 1.1
Rcol col_src col 1k

* auto-zero phase
Vaz az_src 0 pwl(0 {vddl} 300n {vddl} 300.5n 0)
Vaz_b az_b_src 0 pwl(0 0 300n 0 300.5n {vddl})
Raz az_src az 100
Raz_b az_b_src az_b 100

* ramp: 32 counts up after auto-zero, then down by 488 uV per 4 ns
Vramp ramp_src 0 pwl(0 1.5 320n 1.5 321n 1.5156 340n 1.5156 520n 1.4936)
Rramp ramp_src ramp 1k

Xdut col ramp az_amp az_amp_b gain gain_b az az_b ibias_amp pbias_amp pbias_amp ibias ibias cmp vdda vddl 0 core

* logic buffer input and wire
Cload cmp 0 8f

.control
save xdut.x cmp vddl vdda vvddl#branch
tran 0.05n 520n
meas tran supply_l find v(vddl) at=1n
meas tran supply_a find v(vdda) at=1n

* stored trip point and the crossing after it
meas tran x_az_v find v(xdut.x) at=299n
meas tran t_cross when v(xdut.x)=x_az_v fall=1 td=345n
let half = supply_l/2
meas tran t_out when v(cmp)=half fall=1 td=345n
let delay_ns = (t_out - t_cross)*1e9

* power of the comparator, its reference drawn from vdda
meas tran i_vddl avg vvddl#branch from=10n to=520n
let cmp_uw = (-i_vddl*supply_l + 1u*supply_a)*1e6

echo "delay_ns = $&delay_ns"
echo "cmp_uw = $&cmp_uw"
echo "x_az_v = $&x_az_v"
.endc
.end
