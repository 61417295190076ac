* Auto-zeroed comparator
.subckt comparator x az az_b ibias out vddl vss

* bias reference
XMref ibias ibias vss vss sg13_lv_nmos w=0.5u l=1u $ 1 uA reference
XMmirror pbias ibias vss vss sg13_lv_nmos w=0.5u l=1u $ 1 uA into the second stage's own bias
XMpbias pbias pbias vddl vddl sg13_lv_pmos w=1u l=1u $ diode
XMnbias nbias pbias vddl vddl sg13_lv_pmos w=1u l=1u $ 1 uA
XMndiode nbias nbias vss vss sg13_lv_nmos w=0.5u l=1u $ same density as XMref

* first stage
XMin1 first x vddl vddl sg13_lv_pmos w=2u l=0.5u $ W/L of 4 puts x at 0.45 to 0.66 of vddl
XMsink1 first ibias vss vss sg13_lv_nmos w=2u l=1u $ 4 uA

* auto-zero switch
XMaz first az x vss sg13_lv_nmos w=0.3u l=0.13u $ small, the injection is under 0.1 mV on 1.2 pF
XMaz_b first az_b x vddl sg13_lv_pmos w=0.3u l=0.13u $ conducts where the NMOS is weak at 1.08 V

* second stage
* The second stage is a copy of the first with its own bias diode, so its output rests near the first stage's trip level.
* A shared bias node closed a loop through the sinks' gate charge and made the output bounce.
XMin2 second first vddl vddl sg13_lv_pmos w=2u l=0.5u $ copy of XMin1
XMsink2 second nbias vss vss sg13_lv_nmos w=2u l=1u $ copy of XMsink1

* output inverters
XMinv1p third second vddl vddl sg13_lv_pmos w=0.3u l=0.13u $ minimum, light load on second
XMinv1n third second vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMinv2p out third vddl vddl sg13_lv_pmos w=0.6u l=0.13u $ drives the logic's buffer
XMinv2n out third vss vss sg13_lv_nmos w=0.3u l=0.13u $ drives the logic's buffer
.ends comparator
