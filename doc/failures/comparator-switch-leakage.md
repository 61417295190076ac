# Comparator auto-zero switch leakage

With the mismatch of the comparator's transistors alone, the fpn bench gave a gain sigma over mean of 0.079% at ff_hot (30 samples), more than the whole transistor budget. The NMOS half of the auto-zero switch (w=0.3u l=0.13u) is off while the signal ramp runs, but x then sits up to half the signal above its trip level and the first stage's output sits at the ground rail, so the switch sees about 1 V. At ff and 85 C it leaks 0.26 nA, which discharges x by about 0.5 count over a half-scale row. The leak is subthreshold current, so the switch's Vt sigma of 20 mV spreads it by about 50%, and that spread scales with the signal, so it reads as gain.

A longer switch does not help. The lv NMOS has a strong reverse short-channel effect, and at l=0.5u the same switch leaked 2.7 nA, which moved the nominal half-scale code by 5 counts. Two switches in series leaked 75 pA, and the same switch with 0.1 V across it leaks under 1 pA.

Fix: the NMOS half is a T switch (XMaz, XMaz_x) whose middle node is held at pbias by XMtie while az is off. pbias is the diode of a PMOS at the input device's current density, so it lies within 40 mV of x's trip level at every corner, and the x half of the switch sees only the signal. The PMOS half leaks under 1 pA and is unchanged. The comparator's delay (9.5 to 10.7 ns) and its auto-zero phase margin (92 to 95 deg) did not move.

The first T switch had two equal minimum switches, and their charge at the end of auto-zero then reached x through the x half, which was still weakly on. The reset crossing moved 3 counts earlier at ss_cold (20.1 against 23.2 counts), below the 24-count edge of its window. The first-side switch XMaz was made 0.5u long. Its lower Vt opens it after XMaz_x, so its charge goes to first and to mid, which XMtie then resets. Its higher leakage flows between first and pbias, which store nothing. The reset crossing is back at 22.8 counts at ss_cold and 26.5 to 30.8 counts at the other corners (conversion bench, schematic).
