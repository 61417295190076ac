# Column amplifier output clamp

A single PMOS from out to vss cannot hold out near 600 mV above its reset level without touching the signal. It must sink the whole 9 uA of the load at the clamp level, yet draw only a few nanoamperes at full scale, and 9 uA against 3 nA is over three decades of subthreshold current. A PMOS of W/L = 20 with its gate at ibias drew about 100 nA at full scale, and the high gain read 0.9% low.

The clamp was then split into a small sense PMOS, whose gate is at ibias and whose drain goes to a 25 nA dead-zone sink, and a wide NMOS shunt driven from the sense node. Below full scale the sense device draws only nanoamperes from out. With a plain current-sink load on the sense node, the clamp went into a relaxation oscillation of about 70 ns period, because that node could only discharge through 25 nA. A diode-connected NMOS on the sense node, mirrored about 100 times by the shunt, fixed the oscillation.

The clamp level follows the hv PMOS threshold over corners. Sized for +0.64 V at tt, it clamped at +0.51 V at ff_hot and cut the full-scale step there (high gain 3.56). The sense device was made weaker, so the clamp now sits at +0.67 V (ff_hot), +0.77 V (tt) and +0.86 V (ss_cold). At ff_hot the high-gain full-scale step is still 0.44 mV (about 0.9 LSB) short, while 85% of full scale is unaffected.
