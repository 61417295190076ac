# Switching lines coupled into the core's bias and signal nodes

The column simulated with the first drawn core failed where the schematic passed. In the colamp bench at tt, out was still 20 mV below its reset level 100 ns after the amplifier's release, and the high-gain gain read 4.11. In the conversion bench at tt the comparator flipped at the start of a reset ramp, and a row had no crossing. Magic's extraction showed the cause. The layout script had placed the tracks of each channel and the vertical lines without regard to what the nets carry, 0.3 um apart, and az_amp ran beside ibias_amp for 28 um (4.3 fF). When az_amp fell by 3.3 V at the release, it pulled down ibias_amp, a 1 uA diode, and the amplifier's input trip level moved while its bias slowly recovered. The comparator's output ran beside its own pbias (6.0 fF), and az_cmp beside nbias and ibias_cmp. In the array the trunks of out and ramp ran for 300 um under each other's plates (24 fF).

The script now wires the core by net groups: switching lines, the lines driven from col, and every bias, signal and sense node on its own. The amplifier's switches sit in the bottom row, drawn upside down so that their gates face the bottom edge, and the comparator's switches and inverters sit in a row of their own at the top edge. Their control lines reach their ports inside the edge channels. In every channel a full-width vss track separates neighbouring tracks of different groups, and the supply tracks run the full width too. A table in the script places the vertical lines, with vss lines between the bias lines and beside xamp_g, x, out and the clamp's sense node, and the comparator's control and output lines at its right, away from its bias lines. In the array, out and ramp no longer run under the plates. Each reaches its plates from a lane under a side dummy, and a plate that no lane reaches is joined to a diagonal neighbour of its own net by a Metal4 link across a corner of the center gap, one link to a corner. A vss line on Metal5 runs in every gap between rows and along the center gap, so that no plate faces a plate of another net.

Each bias node needs its own vss line, not only those next to a switching line. The clamp's sense device has its gate on ibias_amp and its well on out, so every step of out kicks ibias_amp. Where ibias_amp ran beside pbias and pcas, and where the sense device's gate line ran 8 um over the clamp's well to its channel, 1.1 fF from out to ibias_amp stretched the amplifier's settling at tt from 203 to 295 ns on the extracted core. Each pmos well now ends above its own group's parts, not at the top of its row, and 0.56 fF remains, the sense device's own gate and contact over its well.

| Coupling (fF) | First layout | Now |
|---|---|---|
| az_amp to ibias_amp | 4.26 | 0.01 |
| cmp to the comparator's pbias | 5.96 | 0.00 |
| az_cmp to nbias | 2.08 | 0.00 |
| az_cmp_b to the comparator's pbias | 1.82 | 0.02 |
| az_cmp to ibias_cmp | 1.59 | 0.01 |
| gain_b to the clamp's sense node | 1.31 | 0.00 |
| ramp to out | 24.35 | 1.39 |
| out to x | 9.29 | 8.09 |
| ramp to x | 11.20 | 8.19 |
| out to xamp_g | 6.56 | 4.47 |
| col to xamp_g | 4.71 | 4.23 |
| ibias_amp to out | 3.54 | 0.56 |
| c2, c3 and c4 to out | 16.5, 4.9, 4.6 | 5.2, 3.0, 1.8 |
| pcas to the clamp's sense node | 4.26 | 0.03 |

The couplings come from `signoff extract signoff/core.toml` on the first layout and on this one. Every other coupling from a control line, cmp or ramp to a bias or signal node is below 0.15 fF. The simulations below come from `signoff sim` of each bench at tt, with the core simulated from its extracted layout, and with `--schematic` for the comparison. They use the transistor sizes that the amplifier and comparator have now (a 36 um input device, 16 uA, and a T switch for the comparator's auto-zero), so the first layout's figures above are from the earlier sizes.

| Figure at tt | Extracted core | Schematic |
|---|---|---|
| out 100 ns after the release, against its reset level | +0.41 mV | +0.11 mV |
| Gain, high and low | 3.983, 0.996 | 3.989, 0.997 |
| Amplifier settling to 0.25 LSB | 276 ns | 212 ns |
| Reset crossing in the conversion bench | 30.7 to 30.9 counts | 27.0 to 27.1 counts |
| Conversion error | 0.32% | 0.34% |

At ss_hot the amplifier settles in 250 ns on the extracted core and in 271 ns on the schematic. Every row of the conversion bench converts.

Out to xamp_g, out to x and ramp to x stay near 4.5, 8.1 and 8.2 fF. Magic gives every 200 um2 unit 1.8 fF between its top plate and the margin of its own bottom plate. The four halves of Ca and of Cr therefore carry 7.2 fF each, and the two halves of Cf 3.6 fF. This adds to each capacitor in proportion to its units, and the ratios hold. Ramp to out stays at 1.4 fF, where a side lane passes a plate of the other net, and x to xamp_g at 0.85 fF, where the top plates of the two blocks face each other. The trunks of col and c2 to c4 still pass under Cf. The stripe stays 24.64 um wide and is now 388.9 um high, and four cores at that pitch, two of them mirrored, pass the kit's deck side by side.
