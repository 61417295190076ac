# First dark row after the shutter

With the flushed reset, the conversion bench's dark row, the first row after the start-up shutter, read a column change of +48 uV between its two crossings at tt and +52 uV at ss_hot. The shutter then ended with a flush 60 ns before rst fell, and tx fell 50 ns after rst. fd therefore stood at its reset level less rst's feedthrough when tx closed at the end of the shutter, while a row closes tx after a pulse that lifts fd by about 12 mV. The charge that the photodiode keeps after tx closes follows that level by about 0.11 fF, so the first dark transfer moved 1.9 aC from fd into the well and read 0.4 LSB.

The shutter now holds rst and tx high while the ramp's mirror charges and then resets and transfers once more as a dark row does: a reset with the drain pulled low at 1.3 us and a 200 ns transfer at 1.64 us. In a deck of two dark rows and a mid-scale row, not kept in the project, the two dark rows then read -3.4 and -2.0 uV at tt and +7.5 and +8.3 uV at ss_hot, with dark codes within 0.01 LSB of each other (`signoff sim` on the schematic core, with the logic's first timing of a 10-count flush in a 25-count reset).

The first row after the shutter still differs from later rows in the column's own state. At the end of every row the amplifier's return to auto-zero kicks the column line by about 14 mV, which moves fd through the follower's gate before the next reset, so the first row's reset level sits about 0.9 mV above the second's. Its codes agree with the second row's, so the benches keep their dark row first.
