# Column line movement after the amplifier samples it

The row col_settle holds the movement of the column line from the amplifier's release to the end of the reset ramp to 0.25 LSB (31 uV on col). With the 400 um2 capacitor units it read 0.41 to 0.60 LSB at tt on the schematic (0.06 LSB with 200 um2 units).

Two things move col in that window. The line still creeps from the rst feedthrough for several hundred ns, and every edge of the ramp (its release, its return above the stored level and its next release) steps x, which the amplifier's output follows briefly, and Cf and Cin carry that to col. With Cin at 2.4 pF, a ramp edge moves col by about 0.6 mV for some 20 ns, and by 50 to 150 uV for the next 200 ns.

| Attempt | Change | tt | ss_hot | Worst corner | Outcome |
|---|---|---|---|---|---|
| Start | reset 50 counts, settling 50, release 20 | 0.41 to 0.60 LSB | not run | not run | |
| 1 | reset 25 counts and settling 75, so the amplifier samples 117 counts after rst falls | 0.10 to 0.20 LSB | 0.10 to 0.43 LSB | ss_hot | kept |
| 2 | release phase 40 counts instead of 20 (code out 5 counts instead of 25), so the reset ramp starts 160 ns after the ramp's return | 0.08 to 0.17 LSB | 0.12 to 0.38 LSB | ss_hot | kept |

The figures are from `signoff sim signoff/column.toml conversion` on the extracted core. The row length is unchanged. At ss_hot the second row of the bench still reads 0.38 LSB, where the ramp's release at the start of the reset ramp moves col by 170 uV and col is 50 uV from its sampled level at the end of the ramp. The same edges occur at the signal ramp, so the error that reaches the code is smaller than the figure, but the row measures col alone and stays open in `signoff/pending` with its best figure, 0.38 LSB at ss_hot. A third attempt would keep the ramp's edges from stepping x, for example by returning the ramp before the comparator's release and taking the reset window's centre from the fall instead.
