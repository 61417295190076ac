* Bias filters of the amplifier and the comparator
.subckt biasfilter pbias_amp pbias_amp_f ibias_cmp ibias_cmp_f az_amp az_amp_b az_cmp az_cmp_b vdda vss

* amplifier load gate, held to vdda
* The switch across the filter resistor is closed while az_amp is high, so
* that the kick that the amplifier's reset gives this gate after a bright row
* (0.4 mV through XMp's overlap) is taken out by the bias diode before the
* amplifier is released. With the switch closed only until the first start,
* the 2 us filter carried that kick into the next row. The switch is also
* closed from reset until the first row, while the logic holds az_amp.
XRamp pbias_amp pbias_amp_f vss rhigh w=0.5u l=68u b=9 $ about 2 MOhm, with 1 pF a 2 us corner under the CDS band
XCamp pbias_amp_f vdda cap_cmim w=26u l=26u $ 1 pF, which the bias diode settles through the switch within the reset phase
XMamp_bypass pbias_amp az_amp_b pbias_amp_f vdda sg13_hv_pmos w=0.6u l=0.45u $ about 100 kOhm with 2 V of drive
XMamp_dummy pbias_amp_f az_amp pbias_amp_f vdda sg13_hv_pmos w=0.3u l=0.45u $ half width, takes back the switch's channel charge

* comparator first-stage sink gate, sampled in each auto-zero
* The held level and its kT/C are frozen between the two crossings, so CDS
* takes out the diode's noise. A resistor here let the first stage's swing,
* coupled through the sink's overlap, leave a tail on the gate that depended
* on how long the signal ramp ran, which bent the transfer by 0.7 LSB. The
* held gate carries the same charge at both crossings, where the first stage
* sits at its trip level.
XCcmp ibias_cmp_f vss cap_cmim w=26u l=26u $ 1 pF, droops under 10 uV over a row from the sink's gate leakage
XMcmp_sample ibias_cmp az_cmp ibias_cmp_f vss sg13_lv_nmos w=0.3u l=0.13u $ 0.6 V of drive at 1.08 V settles 1 pF within the auto-zero
XMcmp_dummy ibias_cmp_f az_cmp_b ibias_cmp_f vss sg13_lv_nmos w=0.15u l=0.13u $ half width
.ends biasfilter
