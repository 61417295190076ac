# Ramp slope after the summing capacitors grew

After the summing capacitors grew to 800 um2 a side, a row at the nominal high-gain full scale read over at tt. The ramp's load is C_ramp plus the column's Cr in series with the rest of node x, and the larger Cr took the slope at tt from 488 to 454 uV per count with the bench's 0.5 uA, so the high-gain range ended at 116 mV.

The bench reference iramp_ref is now 0.537 uA, which gives 487.9 uV per count and a full scale of 124.9 mV at tt. The full-scale bench prints the slope and the full scale at every corner, so you can see the next change of the ramp's load there.
