* Bias filters of the amplifier and the comparator
.subckt biasfilter pbias_amp pbias_amp_f ibias_cmp ibias_cmp_f bypass bypass_b az_cmp az_cmp_b vdda vss

* amplifier load gate, held to vdda
XRamp pbias_amp pbias_amp_f vss rhigh w=0.5u l=68u b=9 $ about 2 MOhm, with 1 pF a 2 us corner under the CDS band
XCamp pbias_amp_f vdda cap_cmim w=26u l=26u $ 1 pF, small enough that the bias diode settles it in 0.2 us while bypassed
XMamp_bypass pbias_amp bypass_b pbias_amp_f vdda sg13_hv_pmos w=0.6u l=0.45u $ about 100 kOhm with 2 V of drive
XMamp_dummy pbias_amp_f bypass pbias_amp_f vdda sg13_hv_pmos w=0.3u l=0.45u $ half width, takes back the switch's channel charge

* comparator first-stage sink gate, sampled in each auto-zero
* A resistor here let the first stage's swing, coupled through the sink's
* overlap, leave a tail on the gate that depended on how long the signal ramp
* ran, which bent the transfer by 0.7 LSB. The held gate carries the same
* charge at both crossings, where the first stage sits at its trip level, and
* its noise and kT/C are frozen over the row, so CDS takes them out.
XCcmp ibias_cmp_f vss cap_cmim w=26u l=26u $ 1 pF, droops under 10 uV over a row from the sink's gate leakage
XMcmp_sample ibias_cmp az_cmp ibias_cmp_f vss sg13_lv_nmos w=0.3u l=0.13u $ 0.6 V of drive at 1.08 V settles 1 pF within the auto-zero
XMcmp_dummy ibias_cmp_f az_cmp_b ibias_cmp_f vss sg13_lv_nmos w=0.15u l=0.13u $ half width
.ends biasfilter
