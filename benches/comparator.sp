Comparator delay after auto-zero

* supplies and reference
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Iref vdda ibias 1u

* auto-zero phase
Vaz az_src 0 pwl(0 {vddl} 300n {vddl} 300.5n 0)
Vaz_b az_b_src 0 pwl(0 0 300n 0 300.5n {vddl})
Raz az_src az 100
Raz_b az_b_src az_b 100

* ramp: 32 counts up after auto-zero, then down by 488 uV per 4 ns
Vramp ramp_src 0 pwl(0 1.5 320n 1.5 321n 1.5156 340n 1.5156 520n 1.4936)
Rramp ramp_src ramp 1k

* amplifier output held at its reset level
Vamp out_src 0 0.65
Ramp out_src out 1k

* summing capacitors, Ca and Cr of 2 Cu each
XCa1 x out cap_cmim w=14.14u l=14.14u
XCa2 x out cap_cmim w=14.14u l=14.14u
XCr1 x ramp cap_cmim w=14.14u l=14.14u
XCr2 x ramp cap_cmim w=14.14u l=14.14u

Xcmp x az az_b ibias cmp vddl 0 comparator
* logic buffer input and wire
Cload cmp 0 8f

.control
save x cmp vddl vdda vvddl#branch
tran 0.05n 520n
meas tran supply_l find v(vddl) at=1n
meas tran supply_a find v(vdda) at=1n

* stored trip point and the crossing after it
meas tran x_az_v find v(x) at=299n
meas tran t_cross when v(x)=x_az_v fall=1 td=345n
let half = supply_l/2
meas tran t_out when v(cmp)=half fall=1 td=345n
let delay_ns = (t_out - t_cross)*1e9

* power, reference drawn from vdda
meas tran i_vddl avg vvddl#branch from=10n to=520n
let cmp_uw = (-i_vddl*supply_l + 1u*supply_a)*1e6

echo "delay_ns = $&delay_ns"
echo "cmp_uw = $&cmp_uw"
echo "x_az_v = $&x_az_v"
.endc
.end
