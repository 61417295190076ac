* Column supplies and references

* reference values, and the charge of a high-gain full scale
* iramp_ref gives 488 uV per count at tt into C_ramp and the column's Cr.
.param ib_load=1.375u ib_amp=1u ib_cmp=1u iramp_ref=0.537u vramp0_ref=1.8
.include charge.inc

* supplies through their source impedance
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5
Vddl vddl_src 0 {vddl}
Rddl vddl_src vddl 0.5
Vddd vddd_src 0 {vddl}
Rddd vddd_src vddd 0.5
Vramp vramp_src 0 {vdd}
Rramp vramp_src vdd_ramp 0.5
Vrow vrow_src 0 {vdd}
Rrow vrow_src vrow 0.5

* references, each with its mirror's output impedance and wire
Iload vdda ibias_load {ib_load}
Rload_ref vdda ibias_load 1G
Cload_ref ibias_load 0 0.2p
Iamp vdda ibias_amp {ib_amp}
Ramp_ref vdda ibias_amp 1G
Camp_ref ibias_amp 0 0.2p
Icmp vdda ibias_cmp {ib_cmp}
Rcmp_ref vdda ibias_cmp 1G
Ccmp_ref ibias_cmp 0 0.2p
Iramp vdd_ramp iramp {iramp_ref}
Rramp_ref vdd_ramp iramp 1G
Cramp_ref iramp 0 0.2p
Vramp0 vramp0_src 0 {vramp0_ref}
Rvramp0 vramp0_src vramp0 1k
Cvramp0 vramp0 0 2p

