# Bench starts after the bias filters

Two benches stopped working once the column load's sink gate was filtered.

The pixel bench read a dark shift of 0.54 LSB at ss_cold against its 0.25 LSB row, with a follower gain of 0.53 and a select drop of 0.08 mV. Its loads were still starting: the load's gate now carries 2 pF of filter beside the sink's 1.2 pF, and it charges from the 1.375 uA reference through the 290 kOhm level-shift resistor, which takes about 1.5 us at ss_cold, while the bench measured its row from 675 ns. The bench's shutter now lasts 2 us longer, and the row starts after the loads have settled (dark shift 0.0009 LSB, select drop 4.6 mV at ss_cold). The colload bench had the same fault without failing its row: it read the line's reset level and swept the load under test before their gates had settled, which put the ss_cold margin at 202 mV instead of 171 mV. It now reads both loads 2 us later.

Every row bench stopped at ff_hot at 0.13 ps with "timestep too small" on vdda. The row benches start with uic, so vdda stepped from 0 to 3.6 V into the column's capacitors at the first time point, and the new filter capacitor from the amplifier's load gate to vdda made that step too stiff for the solver. The row benches now start vdda at its level (.ic). A supply that rose over 2 ns served the row benches as well, but its source then left the noise bench's operating point at ss_hot to the transient fallback.
