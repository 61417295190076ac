* Four-transistor pixel
.subckt pixel vdda pd tx rst rd sel col vss mm=1
* The photodiode forms the transfer gate's pd side, so that side has no diffusion
* of its own (ad = pd = 0). A kit junction there gave the empty photodiode about
* 0.13 fF, whose charge at each transfer followed the fd level, and a dark row read
* about 0.3 % of the previous row's signal. The fd side keeps the kit's own area.
XMtx pd tx fd vss sg13_hv_nmos w=0.3u l=0.5u ad=0 pd=0 as=0.102p ps=1.28u mm_ok=mm $ narrowest hv gate, its overlap and gate-edge junction on pd set the lag that is left
* rst's drain is the row's reset drain. It is pulled low with rst on at the
* start of each reset, so fd soft-resets from the same level whatever the
* previous row left.
XMrst rd rst fd vss sg13_hv_nmos w=0.5u l=0.5u mm_ok=mm $ narrow, its feedthrough on fd stays near 10 mV
XMsf vdda fd source vss sg13_hv_nmos w=10u l=0.5u mm_ok=mm $ W/L of 20 runs 5.5 uA near weak inversion, Vgs about 0.94 V at ss_cold
XMsel source sel col vss sg13_hv_nmos w=3u l=0.5u mm_ok=mm $ W/L of 6, drop about 5 mV
XCfd fd vss cap_cmim w=4u l=4u mm_ok=mm $ 16 um2 (24 fF) is most of C_FD, which keeps feedthrough and transfer residue small
.ends pixel
