* Column amplifier
.subckt colamp col out az az_b gain gain_b ibias pbias pbias_f vdda vss

* bias reference
XMref ibias ibias vss vss sg13_hv_nmos w=4.4u l=1u $ 1 uA; 4.4 um2 with XMmirror's 8.8 holds the core current to about 5 % sigma, and ibias stays near the virtual ground for the clamp
XMmirror pcas ibias vss vss sg13_hv_nmos w=8.8u l=1u $ 2 uA into the PMOS bias stack, so that the stack recovers in half the time from the charge that a full-scale step at out couples into it
XMpbias pbias pbias vdda vdda sg13_hv_pmos w=2u l=4u $ W/L of 1/2 at 2 uA, the load is 8 times this diode
XMpcas pcas pcas pbias vdda sg13_hv_pmos w=4u l=1u $ stacked diode, gate of the PMOS cascode, scaled with XMpbias
XMpn ncas pbias vdda vdda sg13_hv_pmos w=0.5u l=4u $ a quarter of XMpbias, 0.5 uA for the NMOS cascode bias
XMncas ncas ncas vss vss sg13_hv_nmos w=0.5u l=6u $ long diode in strong inversion, about 1 V

* cascoded core
XMin n1 g vss vss sg13_hv_nmos w=36u l=0.5u ng=6 $ the 9 uA design's current density at 16 uA, so the virtual ground and the clamp stay put; 18 um2 of gate costs about 2 % of the feedback factor
XMnc out ncas n1 vss sg13_hv_nmos w=10u l=0.5u ng=2 $ holds the input device's drain near 0.25 V
XMp p1 pbias_f vdda vdda sg13_hv_pmos w=16u l=4u ng=2 $ 8 times the bias diode, 16 uA, settles a full-scale step in 241 ns at ss_hot
XMpc out pcas p1 vdda sg13_hv_pmos w=16u l=1u ng=2 $ scaled with XMp

* input and feedback capacitors
* Each unit Cu is two 200 um2 cap_cmim in parallel, 400 um2 (about 600 fF),
* so that Cin/Cf matches to 0.056% (1%*um over the square root of the area).
XCin1a g col cap_cmim w=6.67u l=30u $ Cu half, the virtual ground on the top plates
XCin1b g col cap_cmim w=6.67u l=30u $ Cu half
XCin2a g c2 cap_cmim w=6.67u l=30u $ Cu half
XCin2b g c2 cap_cmim w=6.67u l=30u $ Cu half
XCin3a g c3 cap_cmim w=6.67u l=30u $ Cu half
XCin3b g c3 cap_cmim w=6.67u l=30u $ Cu half
XCin4a g c4 cap_cmim w=6.67u l=30u $ Cu half
XCin4b g c4 cap_cmim w=6.67u l=30u $ Cu half
XCfa g out cap_cmim w=6.67u l=30u $ Cu half, gain 4 or 1
XCfb g out cap_cmim w=6.67u l=30u $ Cu half

* gain switches
XMcol2 c2 gain col vss sg13_hv_nmos w=1u l=0.45u $ static, on with at least 1.7 V of overdrive
XMcol3 c3 gain col vss sg13_hv_nmos w=1u l=0.45u $ static
XMcol4 c4 gain col vss sg13_hv_nmos w=1u l=0.45u $ static
XMgnd2 c2 gain_b vss vss sg13_hv_nmos w=1u l=0.45u $ static
XMgnd3 c3 gain_b vss vss sg13_hv_nmos w=1u l=0.45u $ static
XMgnd4 c4 gain_b vss vss sg13_hv_nmos w=1u l=0.45u $ static

* reset switch and dummy
XMreset out az g vss sg13_hv_nmos w=0.6u l=0.45u $ small, g and out sit near 0.65 V so an NMOS alone conducts
XMdummy g az_b g vss sg13_hv_nmos w=0.3u l=0.45u $ half width, takes back the reset switch's channel charge

* output clamp
* The sense device's current goes to vss through a dead-zone sink, so below full scale it draws only nanoamperes from out.
XMsense sense ibias out out sg13_hv_pmos w=0.7u l=2u $ own well on out, clamps 0.82 to 1.0 V above the reset level over corners
XMsenseload sense ibias vss vss sg13_hv_nmos w=0.3u l=4u $ dead zone of about 25 nA
XMsensediode sense sense vss vss sg13_hv_nmos w=0.6u l=2u $ W/L of 0.3 puts the sense pole above the clamp loop's crossover; at 0.15 the extracted core rang back 8 %
XMshunt out sense vss vss sg13_hv_nmos w=8u l=0.5u $ about 50 times the diode, sinks the whole 16 uA
.ends colamp
