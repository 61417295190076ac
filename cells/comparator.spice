* Auto-zeroed comparator
.subckt comparator x az az_b ibias ibias_f out vddl vss

* bias reference
XMref ibias ibias vss vss sg13_lv_nmos w=0.5u l=1u $ 1 uA reference
XMmirror pbias ibias vss vss sg13_lv_nmos w=0.5u l=1u $ 1 uA into the second stage's own bias
XMpbias pbias pbias vddl vddl sg13_lv_pmos w=1u l=1u $ diode
XMnbias nbias pbias vddl vddl sg13_lv_pmos w=1u l=1u $ 1 uA
XMndiode nbias nbias vss vss sg13_lv_nmos w=0.5u l=1u $ same density as XMref

* first stage
XMin1 first x vddl vddl sg13_lv_pmos w=2u l=0.5u $ W/L of 4 puts x at 0.45 to 0.66 of vddl
XMsink1 first ibias_f vss vss sg13_lv_nmos w=2u l=1u $ 4 uA

* auto-zero switch
* The NMOS half is a T switch. A single off NMOS leaked about 0.3 nA from x
* into first at ff_hot, because first sits at a rail while the signal ramp
* runs, and that leak's spread with the switch's Vt was 0.08 % of gain sigma.
* While az is off, mid is held at pbias, a replica of x's trip level, so the
* x half sees only the signal.
XMaz first az mid vss sg13_lv_nmos w=0.3u l=0.5u $ long, so its lower Vt opens it after XMaz_x and its charge stays off x; its leak goes to pbias
XMaz_x mid az x vss sg13_lv_nmos w=0.3u l=0.13u $ small, the injection is under 0.1 mV on 1.2 pF; minimum L leaks least here
XMtie mid az_b pbias vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, pbias is within 40 mV of x's trip level at every corner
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
