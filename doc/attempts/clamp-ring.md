# Clamp swing-back on the extracted core

The row overexposure_clamp holds the swing of the amplifier's output back past its clamped level in the over-exposed row to 5 % of the clamp's step. The clamp is a loop of three devices on out: the sense device (source on out, gate on ibias_amp) feeds the sense node, which the dead-zone sink holds low below 25 nA and the sense diode loads above it, and the shunt mirrors the diode's current out of out, about 16 uA once the input device is cut off. Out is the loop's integrator, and the sense node, at the diode's transconductance over its capacitance, is its second pole.

| Attempt | Change | Schematic | Extracted | Worst corner | Outcome |
|---|---|---|---|---|---|
| Start | first drawn core | 2.3 to 3.8 % | 6.0 to 8.0 % | ff_hot | |
| 1 | core rewired by net groups (doc/attempts/colamp-settling.md) | 2.3 to 3.8 % | 6.0 to 8.0 % | ff_hot | kept, x back inside its rails |
| 2 | sense diode 0.6 um wide instead of 0.3 um | 0 % at every corner | 2.1 to 3.9 % | ff_hot | kept, row met |

Attempt 2 comes from the extracted deck at ff_hot: the out node gained 144 fF of wiring, which slows the loop's integrator and helps, but the sense node gained 23 fF (most of it to its vss shields), which lowers the second pole, and the loop rang 8 % back. In that deck alone, the diode 0.3 um wide and 1 um long gave 4.2 %, 0.6 um wide and 2 um long 3.9 %, 0.6 um by 1 um 4.4 % (with the clamp 150 mV higher), and the sense wiring cut from 23 fF to 8 fF with the diode unchanged 4.8 %. Doubling the diode's W/L doubles the sense current that the shunt needs, so the sense device runs at twice the current and twice the transconductance: the loop's crossover stays where it was and the sense pole doubles. The clamp then sits 0.80 to 0.97 V above the reset level on the extracted core (0.72 V before at ff_hot), and x keeps 291 mV or more from its rails.

The figures are from `signoff sim signoff/column.toml overexposure` (extracted core, the other blocks schematic) and `signoff sim signoff/column.toml overexposure --schematic`, at the four corners. Below the dead zone the diode carries no current, so the colamp bench's settling is unchanged (216 to 329 ns extracted, `signoff sim signoff/column.toml colamp`).

After the amplifier's bias stack went to 2 uA (doc/attempts/colamp-settling.md, attempt 4), `signoff run signoff/column.toml` reads 2.0 to 3.9 % on the extracted core.
