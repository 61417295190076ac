* Logic to analog level shifter
.subckt levelshift in out out_b vddl vdda vss

* input inverter on the logic supply, small since it drives one pull-down gate
XMinv_n in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMinv_p in_b in vddl vddl sg13_lv_pmos w=1u l=0.13u

* pull-downs, wide because their gates see only vddl at 1.08 V
XMpd_set node_b in vss vss sg13_hv_nmos w=4u l=0.45u
XMpd_clear node in_b vss vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads, weak so the pull-downs win at ss_cold
XMld_set node_b node vdda vdda sg13_hv_pmos w=0.5u l=0.45u
XMld_clear node node_b vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* output inverters, sized for about 30 fF of switch gates and wire
XMout_n out node_b vss vss sg13_hv_nmos w=1u l=0.45u
XMout_p out node_b vdda vdda sg13_hv_pmos w=2u l=0.45u
XMoutb_n out_b node vss vss sg13_hv_nmos w=1u l=0.45u
XMoutb_p out_b node vdda vdda sg13_hv_pmos w=2u l=0.45u
.ends levelshift
