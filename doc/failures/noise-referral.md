# Read noise referred through the wrong spectrum

The first noise run printed 6.8 V rms. It weighted the input-referred spectrum by the CDS transfer. Above the column's bandwidth the signal gain from the floating diffusion falls, so the input-referred noise rises without bound (50 uV/rtHz at 10 GHz), while the CDS weight stays near 2 there. The same run also showed the comparator's first stage 272 mV away from its reset level in the hold state: the off auto-zero switch leaks about 1 pA into the 10 GOhm tie of x, which moved x by 14 mV.

Fix: the script weights the output noise at the first stage and refers it to the floating diffusion through the gain that the bench measures at 10 kHz, above the ties' corners. The bench moves each tie once by the shift it gave, so x stays within 3 mV of its reset level.
