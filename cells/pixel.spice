* Four-transistor pixel
.subckt pixel vdda pd tx rst sel col vss mm=1
XMtx pd tx fd vss sg13_hv_nmos w=0.5u l=0.5u mm_ok=mm $ narrow, so little overlap and channel charge is left on fd when it closes
XMrst vdda rst fd vss sg13_hv_nmos w=0.5u l=0.5u mm_ok=mm $ narrow, its feedthrough on fd stays near 10 mV
XMsf vdda fd source vss sg13_hv_nmos w=10u l=0.5u mm_ok=mm $ W/L of 20 runs 5.5 uA near weak inversion, Vgs about 0.94 V at ss_cold
XMsel source sel col vss sg13_hv_nmos w=3u l=0.5u mm_ok=mm $ W/L of 6, drop about 5 mV
XCfd fd vss cap_cmim w=4u l=4u mm_ok=mm $ 16 um2 (24 fF) is most of C_FD, which keeps feedthrough and transfer residue small
.ends pixel
