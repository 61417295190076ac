* Column ramp generator
.subckt ramp iramp vramp0 rst rst_b ramp vdd_ramp vss mm=1

* input mirror, stacked diodes
* W/L of 1 at 0.5 uA keeps Vgs near 0.7 V, long L for low flicker noise
XMin nmirror nmirror vss vss sg13_hv_nmos w=4u l=4u ng=1 mm_ok=mm
XMcasin iramp iramp nmirror vss sg13_hv_nmos w=4u l=4u ng=1 mm_ok=mm

* output sink, 1:1 with the input so the sink drain sits at the diode's Vds
XMsink ntail nmirror vss vss sg13_hv_nmos w=4u l=4u ng=1 mm_ok=mm
XMcas ramp iramp ntail vss sg13_hv_nmos w=4u l=4u ng=1 mm_ok=mm

* reset switch, PMOS 1.5 times the NMOS so their charge injection nearly cancels (under 3 mV)
XMrst_n ramp rst vramp0 vss sg13_hv_nmos w=20u l=0.45u ng=4 mm_ok=mm
XMrst_p ramp rst_b vramp0 vdd_ramp sg13_hv_pmos w=30u l=0.45u ng=6 mm_ok=mm

* ramp capacitor, 2500 um2 (3.75 pF) so the sink runs at 0.5 uA
XCramp ramp vss cap_cmim w=50u l=50u mm_ok=mm
.ends ramp
