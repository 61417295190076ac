# Top plates of g and x open to the array's routing

The top plates of g and x, with 2299 um2 and 1838 um2 of TopMetal1 on them, had nothing above them. With the array's TopMetal2 routing free to cross the stripe, a 10 um line across the g block coupled 3.16 fF to g, and one across the x block 3.05 fF to x. A line that steps by 1.2 V between a row's two samples moves the code by 13 LSB through g and 6 LSB through x, which CDS does not cancel.

A vss shield on TopMetal2 now covers the whole capacitor array, from x = 2.5 to 22.14 um and y = 70.04 to 369.64 um (5884 um2). It could not be tied down at the sides, where the dummy frame's TopMetal1 is 1.9 um wide, because the shield must keep 2.5 um from each side of the stripe. A wide TopMetal2 line needs 5 um beside it over a run above 50 um (TM2.bR), so the shields of two neighbouring columns must lie 5 um apart. The frame's end strips on TopMetal1 now reach 1.2 um past the array instead, and a row of ten TopVia2 cuts at each end ties the shield to them. A GDS of four cores side by side at the 24.64 um pitch, the third of them mirrored, passes the three kit decks that `signoff` runs, run by hand in KLayout with the same options.

The shield adds 35 fF to g and 28 fF to x, about 1% of the capacitance on each node. At x it attenuates the signal and the ramp alike, so the code does not move with it, and the phase margins move by 0.3 deg at most.

| Capacitance to vss | Without the shield | With the shield |
|---|---|---|
| g (xamp_g) | 55.2 fF | 90.0 fF |
| x | 44.2 fF | 72.1 fF |

An array may still cross the stripe on TopMetal2 over the amplifier and the comparator, where g and x run as 0.3 um Metal3 lines. A 10 um line across the amplifier at y = 20 to 30 um couples 0.027 fF to g, and one across the comparator at y = 380 to 390 um couples 0.069 fF to x, about 0.1 LSB each for a 1.2 V step between the samples.

The capacitances come from the extraction in `signoff run signoff/core.toml` on this layout and from `signoff extract signoff/core.toml` on a copy without the shield. The couplings of the 10 um lines come from Magic's extraction (`extract all`, `ext2spice cthresh 0`) of copies with such lines added, the ones across the blocks without the shield. The phase margins come from `signoff run signoff/core.toml` at the four corners on both layouts (with the shield 96.1 to 97.3 deg in high gain, 91.3 to 91.7 deg in low gain and 89.0 to 94.6 deg in the comparator's auto-zero loop, without it 96.4 to 97.5, 91.4 to 91.8 and 88.9 to 94.7 deg).
