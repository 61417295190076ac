# Stale comparator low at the signal ramp's start

The first 300-sample fpn run at ss_cold on the present cells (`make mismatch`) lost one sample of 300. In sample 51 the logic's dark code was -15 against an interpolated code of -0.25, and the post script refused the run. The column's reset crossing came at count 13.6, against a mean of 27.6 counts and a sigma of 4.0 counts over the 300 samples, so x stood only about 1.3 mV above its trip when the ramp returned.

The tx pulse lifts the floating diffusion and the column line, and the amplifier takes x about 14 mV below its trip during the transfer. This happens in every row at every corner, and the comparator flips low each time. In a nominal column x is back about 2 mV above its trip before the signal ramp starts. In sample 51 it was back by only 0.2 mV, so the comparator recovered slowly and rose 1.7 ns before the ramp started. The synchronizer still held the low on the ramp's first count, and the counter stopped there. A column with such a crossing reads every dark row about 15 LSB low, so at a rate near 1 in 300 most 2048-column arrays would hold one.

Fix: in the signal ramp the counter counts from the ramp's start and stops only at a low that follows a high (`armed` and `seen_high` in `rtl/column_logic.sv`). A low that is left over from the transfer is counted through, and a comparator that never rises in the ramp sets over. The reset ramp is unchanged, so a reset crossing before the ramp's start still sets under. The logic bench gained a dark row whose comparator is held low from the transfer into the signal ramp's second count, which the previous RTL read as -34 and the present one as 0. With the fix, sample 51's deck (`build/mismatch/fpn-ss_cold-300/spec/fpn/ss_cold_sample_51/run.sp`, run again with the new logic) reads a dark code of 0 and a half-scale code of 524. Every other sample is unchanged, because its comparator is high at the ramp's start. The 300 samples were then run again on the fixed logic.

The transfer's dip at x is left as it is. Holding x above its trip through the transfer would need the comparator or the amplifier to be disconnected while tx is on, and the count through a stale low costs nothing in a column that crosses normally.
