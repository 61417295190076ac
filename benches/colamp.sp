Column amplifier gain and settling
.include cells/core.spice

* supplies and references
Vvdda vdda 0 {vdd}
Vvddl vddl 0 {vddl}
Vamp_high vdda_high 0 {vdd}
Vamp_low vdda_low 0 {vdd}
Iamp_high vdda_high ibias_high 1u
Iamp_low vdda_low ibias_low 1u
Icmp_high vdda ibias_cmp_high 1u
Icmp_low vdda ibias_cmp_low 1u

* phases: amplifier reset, then the comparator's release 20 ns later
Vaz az_src 0 pwl(0 {vdd} 200n {vdd} 200.5n 0)
Vaz_b az_b_src 0 pwl(0 0 200n 0 200.5n {vdd})
Vaz_cmp az_cmp_src 0 pwl(0 {vddl} 220n {vddl} 220.5n 0)
Vaz_cmp_b az_cmp_b_src 0 pwl(0 0 220n 0 220.5n {vddl})
Raz az_src az 100
Raz_b az_b_src az_b 100
Raz_cmp az_cmp_src az_cmp 100
Raz_cmp_b az_cmp_b_src az_cmp_b 100
Vgain gain_on 0 {vdd}
Vgain_b gain_off 0 0

* column line steps, 125 mV in high gain and 500 mV in low gain
Vcol_high col_high_src 0 pwl(0 0.75 300n 0.75 302n 0.625)
Vcol_low col_low_src 0 pwl(0 0.75 300n 0.75 302n 0.25)
Rcol_high col_high_src col_high 1k
Rcol_low col_low_src col_low 1k

* ramp held at its start level
Vramp ramp_src 0 1.5
Rramp ramp_src ramp 1k

Xhigh col_high ramp az az_b gain_on gain_off az_cmp az_cmp_b ibias_high pbias_high pbias_high ibias_cmp_high ibias_cmp_high cmp_high vdda_high vddl 0 core
Xlow col_low ramp az az_b gain_off gain_on az_cmp az_cmp_b ibias_low pbias_low pbias_low ibias_cmp_low ibias_cmp_low cmp_low vdda_low vddl 0 core

.control
save col_high col_low xhigh.out xlow.out vamp_high#branch vdda_high
tran 0.1n 800n

* gains against the column steps
meas tran out_reset_v find v(xhigh.out) at=190n
meas tran out_high_0 find v(xhigh.out) at=299n
meas tran out_high_1 find v(xhigh.out) at=790n
meas tran col_high_0 find v(col_high) at=299n
meas tran col_high_1 find v(col_high) at=790n
meas tran out_low_0 find v(xlow.out) at=299n
meas tran out_low_1 find v(xlow.out) at=790n
meas tran col_low_0 find v(col_low) at=299n
meas tran col_low_1 find v(col_low) at=790n
let gain_high = (out_high_1 - out_high_0)/(col_high_0 - col_high_1)
let gain_low = (out_low_1 - out_low_0)/(col_low_0 - col_low_1)

* settling to 0.03 % of each step
let band_high = 0.0003*abs(out_high_1 - out_high_0)
let band_low = 0.0003*abs(out_low_1 - out_low_0)
let error_high = abs(v(xhigh.out) - out_high_1)
let error_low = abs(v(xlow.out) - out_low_1)
meas tran t_high when error_high=band_high fall=last
meas tran t_low when error_low=band_low fall=last
let settle_ns = (max(t_high, t_low) - 300n)*1e9

* power of the high-gain amplifier with its reference
meas tran supply_a find v(vdda_high) at=1n
meas tran i_amp avg vamp_high#branch from=10n to=790n
let amp_uw = -i_amp*supply_a*1e6

echo "gain_high = $&gain_high"
echo "gain_low = $&gain_low"
echo "settle_ns = $&settle_ns"
echo "amp_uw = $&amp_uw"
echo "out_reset_v = $&out_reset_v"
.endc
.end
