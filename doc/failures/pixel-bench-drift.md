# Column settling in the pixel bench's dark step

Once the transfer gate lost its pd-side junction, the pixel bench read a dark step of 0.58 to 1.18 LSB, against 0.02 LSB before. The transfer itself had not moved fd. The column line and its load still settle for some hundred ns after rst falls, and fd follows them through the follower's gate, so fd fell by up to 0.17 mV between the bench's two samples at 400 ns and 995 ns whether tx opened or not. The old gate's charge at closing happened to offset most of that drift.

The bench now has an idle twin of the dark pixel, with its own load and column line, which gets the shutter but no transfer. The dark step is the dark pixel's change less the twin's, and it is taken from the difference of the two fd nodes as one vector, because meas keeps seven digits and a 0.25 LSB step is 36 uV on 2.4 V. The step is 0.002 to 0.011 LSB over tt, ss_cold, ss_hot and ff_hot, and the bench prints the twin's own drift as idle_drift_lsb (0.58 to 1.18 LSB).
