# Reset level after bright rows

With the flushed reset in place, the history bench read the column line's reset level 31 mV higher after three low-gain rows at 90 % of their range than after a dark row at tt, and 25 mV higher at ss_cold, while the half-scale codes of the two rows agreed within 0.12 and 0.32 LSB. The flush had set fd to the same level in both rows.

After a bright row the line starts the reset about 0.45 V below its reset level, and the follower is cut off while fd is flushed. When fd recharges, the follower pulls the line up from strong inversion. As its Vgs falls, the charge that leaves its gate raises fd, and the soft reset, which can only charge fd, cannot take it back. After rst falls, fd also follows the rest of the line's rise through the gate, by about 0.2 of the line's move. The line settles with a time constant near 55 ns at tt, in part because its rise kicks the amplifier's input node through Cin by 80 mV, so it is still rising when rst falls. After a dark row the line only recovers the 30 to 50 mV by which it sagged during the flush. In a run with fd, rd, the load's gates and g saved (tt, a high-gain row at 3.6 times full scale and two dark rows), fd gained 22 mV over the dark case during the recharge and 15 mV more after rst fell.

A shorter flush and a longer reset give the line more time to come back while rst is on. The logic now flushes for 5 counts and resets for 35, which the 6 us row still holds (1499 counts, 1574 after a gain change). The shift is down to 11.7 to 20.3 mV over the corners (15.2 mV at tt) and the codes agree within 0.22 LSB, but the row history_col_reset (5 mV) is not met. The attempts are in doc/attempts/history-col-reset.md, and the row is on the pending list.
