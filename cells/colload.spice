* Column load
.subckt colload col ibias bypass bypass_b vdda vss
XRshift ibias shift vss rppd w=0.5u l=55u b=9 $ about 290 kOhm, a 0.4 V shift at the bench reference that holds at any vdda
XMcref shift ibias midref vss sg13_hv_nmos w=6u l=0.5u $ one cascode finger, so the reference sees the sink's Vds
XMbref midref shift vss vss sg13_hv_nmos w=32u l=2u ng=2 $ two sink fingers, 1:4 mirror from ibias
XRfilter shift shift_f vss rhigh w=0.5u l=102u b=9 $ about 3 MOhm, with 2 pF a 6 us corner under the CDS band; the sink passes its gate's noise to col nearly 1:1
XCfilter shift_f vss cap_cmim w=36u l=36u $ 2 pF; the reference current must charge it with the sink gate before the first start
XMbypass shift bypass shift_f vss sg13_hv_nmos w=0.6u l=0.45u $ closed until the first start
XMdummy shift_f bypass_b shift_f vss sg13_hv_nmos w=0.3u l=0.45u $ half width, takes back the switch's channel charge
XMcas col ibias mid vss sg13_hv_nmos w=24u l=0.5u ng=4 $ W/L of 48, Vdsat 0.10 to 0.13 V, narrow so that col couples little into ibias
XMsink mid shift_f vss vss sg13_hv_nmos w=128u l=2u ng=8 $ W/L of 64 near weak inversion, 256 um2 for about 3 % current sigma
.ends colload
