# Reset level after bright rows: attempts

The row history_col_reset holds the column line's reset level in a high-gain half-scale row after three low-gain rows at 90 % of their range to within 5 mV of the same row after a dark row. The mechanism is in Reset level after bright rows (`doc/failures/reset-history-follower.md`): the follower bootstraps fd while the line comes back from the bright row's level, during the soft recharge and after rst falls.

Three kinds of deck gave the figures below. The history bench is `signoff sim` of `benches/history.sp`. The lite deck, not kept in the project, converts a high-gain row at 3.6 times full scale and two high-gain dark rows, and its figure is the second row's reset level less the third's, taken at the end of the reset ramp as in the history bench. The pixel-only deck, also not kept, resets two pixels on their own loads and 4.4 pF lines, one from a bright row's fd and line levels and one from a dark row's, through the RC of the row lines, and its figure is the difference of the two lines 600 ns after rst falls. Every run is on the schematic core (a copy of the configuration without the core's layout), and the pixel-only deck has no amplifier.

| Attempt | Change | Figure at tt | Other corners | Outcome |
|---|---|---|---|---|
| Start | flush 10 counts in a 25-count reset | 31.3 mV, codes 0.12 LSB apart (history); 33.6 mV (lite); 18.6 mV (pixel-only) | 24.7 mV, 0.32 LSB at ss_cold (history) | missed |
| 1 | flush 5 counts, reset 25 | 23.3 mV (lite) | not run | superseded by 3 |
| 2 | flush 10 counts, reset 35 | 20.2 mV (lite) | not run | superseded by 3 |
| 3 | flush 5 counts, reset 35 | 15.2 mV, codes 0.009 LSB apart (history); 14.9 mV (lite) | 11.7 mV at ss_cold, 16.3 mV at ss_hot, 20.3 mV at ff_hot; codes within 0.22 LSB (history) | kept, row still missed |
| 4a | flush 4 counts, reset 36 | 14.2 mV (lite) | not run | rejected: a 1500-count row, whose next start slips by a clock in the benches' 6 us period |
| 4b | flush 3 counts, reset 36 | the dark row after a dark row reads 23 mV off the one before (lite) | not run | rejected: rd no longer falls far enough to flush fd |
| 5 | follower 5/0.5 um instead of 10/0.5 um, with 3 | 11.5 mV (lite) | not run | rejected: the line's reset level drops by 27 mV, which the load's headroom pays, for a quarter of the shift |
| 6 | pixel-only deck at the 10/25 timing: rd pulled only to 1.0 to 2.25 V; rd rising over 40 or 80 ns; C_FD twice; rst 1 or 2 um wide | 16.9 to 6.2 mV; 25 and 63 mV; 11.4 mV; 19.8 and 20.6 mV | not run | not taken, see below |
| 7 | pixel-only deck with a 20 ns flush and a 140 ns reset: rd to 0 V; rd to 2.2 V; C_FD twice; rd to 1.8 V rising over 80 ns | 5.3, 4.9, 3.8 and 3.2 mV | not run | not taken, see below |
| 8 | a plain reset of 8 counts before the 5-count flush, in the same 35-count reset, so that the line comes back from a bright row before the flush | 23.1 mV, codes 0.65 LSB apart (history, extracted core) | not run | rejected: the soft reset after the flush is 8 counts shorter |

A shorter flush leaves more of the reset for the line to come back while rst is on, and a smaller dark-case sag, and a longer reset does the first. Both are bounded by the row: 35 counts is the longest reset that keeps a row inside the benches' 6 us period, and below 4 counts the row line's RC no longer lets rd fall far enough.

The pixel-only deck gains about a factor of 3 when rd is pulled only to a level just below the soft reset's, from 2.0 to 2.25 V at tt, because fd is then held hard while the line comes most of the way back. That level must track the reset device's threshold and vdda over the corners, which needs a replica reference that sinks every row's flush current, and with the 140 ns reset it gained little (4.9 against 5.3 mV). Twice the fd capacitance cuts the coupling and left 3.8 mV there, but it halves the conversion gain and doubles the full-scale charge, beyond what the bench photodiode's 40 fF holds in low gain. The whole column, where the line's rise also kicks the amplifier's input node, read about 1.7 times the pixel-only figure at the start, so none of these is expected to reach 5 mV on it; they were not run on the whole column.

The codes of the two half-scale rows agree within half of history_code's 1 LSB at every corner (figures below), so the shift costs little code. What is left is in the column line's recovery: it settles with a time constant near 55 ns at tt from the follower's bias current and the amplifier's input, and the reset cannot be made long enough for it. The row stays on the pending list at its best figure, attempt 3.

On the extracted core with the bias filters, attempt 3 reads 15.8 mV at tt (12.2 to 21.1 mV over the four corners), and the half-scale codes agree within 0.30 LSB at tt and 0.48 LSB at every corner, in the history bench of the CI run.
