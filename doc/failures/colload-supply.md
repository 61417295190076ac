# Column load margin over the supply range

The column load's level shift was a long triode device with its gate on vdda. Its drop fell as vdda rose and as the process got faster, so the sink's drain came down with it. Run at the range's crossings (`signoff sim` of the colload bench on a copy of the configuration with two more corners, process tt, ss and ff, each at 3.0 V and 3.6 V and at -20 C and 85 C), the margin at the low-gain full scale was 150 to 179 mV at the slow corners at 3.0 V but 46.6 mV at ff, -20 C and 3.6 V, below the 50 mV that the load needs.

The shift is now a poly resistor (rppd, 0.5 um wide and 10 segments of 55 um, about 290 kOhm) carrying the bench's reference current, so it no longer depends on vdda, and rppd's temperature coefficient is near zero. The same sweep, with rppd at its best-case sheet resistance against slow transistors and at its worst case against fast ones, gave a margin of 81 mV (ss transistors, rppd bcs, 85 C, 3.0 V) to 241 mV. The low end is where the sink's saturation voltage is largest and the resistor smallest.

The bias node now settles more slowly after power-up, because the resistor and the sink's gate capacitance form a pole near 70 ns. A bench whose row starts 400 ns after power-up reads the tail of that settling as drift on the column line.
