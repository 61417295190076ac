# Column line movement after the amplifier samples it

The row col_settle holds the movement of the column line from the amplifier's release to the end of the reset ramp to 0.25 LSB (31 uV on col). With the 400 um2 capacitor units it read 0.41 to 0.60 LSB at tt on the schematic (0.06 LSB with 200 um2 units).

| Attempt | Change | tt | ss_hot | Worst corner | Outcome |
|---|---|---|---|---|---|
| Start | reset 50 counts, settling 50, release 20; az_amp, then az_cmp, then the ramp's return | 0.41 to 0.60 LSB | not run | not run | |
| 1 | reset 25 counts and settling 75, so the amplifier samples 117 counts after rst falls | 0.10 to 0.20 LSB | 0.10 to 0.43 LSB | ss_hot | kept |
| 2 | release phase 40 counts instead of 20 (code out 5 counts instead of 25), so the reset ramp starts 160 ns after the ramp's return | 0.08 to 0.17 LSB | 0.12 to 0.38 LSB | ss_hot | kept |
| 3a | az_cmp released first, the ramp's return 2 counts later and az_amp 20 counts into the release phase, so that the return comes while the amplifier is in reset | not run | 0.79 to 0.97 LSB | ss_hot | rejected |
| 3b | as 3a, az_amp 30 counts into the release phase | 0.32 to 0.34 LSB | 0.39 to 0.49 LSB | ss_hot | rejected |
| 3c | as 3a, settling 50 counts and release phase 65, az_amp 55 counts into it (the row keeps its length) | 0.003 to 0.019 LSB | 0.009 to 0.093 LSB | ss_hot | kept, row met at every corner |

The figures are from `signoff sim signoff/column.toml conversion` on the extracted core (3a at ss_hot alone).

## What moved the line

Runs of the ss_hot conversion deck with the column's currents and inner nodes saved (the follower's and the load's currents through zero-volt sources, fd, g) showed the cause that attempts 1 and 2 had missed. The line was not still creeping from the rst feedthrough: it was held off its level by the amplifier's virtual ground. While the ramp falls in the auto-zero, the comparator's auto-zero loop holds x only against a decaying slope, so Ca draws a changing current from out, and the amplifier, in reset with g tied to out, lets g drift by about 1 uV/ns. Through Cin that drift pushes about 3 nA into the line, which the follower answers by sitting about 40 uV high. At the amplifier's release (then at the end of the fall) the line was sampled 40 uV off, and once the ramp had returned and g stopped moving, it settled 40 to 50 uV lower within the reset ramp: 0.38 LSB.

The ramp's return steps x by about 8 mV and kicks the line by about 0.7 mV, and with the amplifier in reset the line comes back with a time constant near 100 ns at ss_hot, so 80 or 112 ns between the return and the release (3a, 3b) left the line sampled during its recovery. Attempt 3c takes 25 counts from the settling phase, which the amplifier no longer needs once the fall and the return precede its release, and gives them to the time between the return and the release: the amplifier samples the line 212 ns after the return and 147 counts after rst falls (117 before), and 40 ns later the reset ramp begins. The reset count drops by about 1.7 counts, because the amplifier's release step now reaches the comparator after its auto-zero: 26.2 to 33.3 counts over the corners against 24 to 40.

After the amplifier's bias stack went to 2 uA (doc/attempts/colamp-settling.md, attempt 4), `signoff run signoff/column.toml` reads 0.005 to 0.10 LSB, 0.10 at ss_hot.

Attempt 3c releases the comparator 25 counts earlier in the row. In a low-gain row after a high-gain row, the gain switches move three Cin units' bottom plates by the column line's level at the row's start, the amplifier in reset slews out down by about 0.5 V, and the comparator's auto-zero loop settles x from that step with a time constant near 100 ns at ss_hot. The reset crossing of such a row now comes at 39 to 44 counts (gain_ratio bench), against 34 to 36 before; it stays inside the 64-count reset ramp and CDS cancels it.
