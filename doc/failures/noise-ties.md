# Noise bench operating point at ff_hot

With the summing and amplifier capacitors doubled, the noise deck's hold state lost its operating point at ff_hot. The 10 GOhm ties on the amplifier's virtual ground and on x could not hold those nodes against the off switches' leakage at 85 C, every operating point of the hold state failed and fell back to a transient one, and the amplifier and the comparator's first stage sat at a rail (out 0.57 V and the first stage 0.79 V away from their reset-state levels), so the read noise came out as 1.5 mV.

The ties are now 100 MOhm, and the deck bisects each tie's level until out and the first stage sit at their reset-state levels (24 steps over 0.6 V). Every corner now holds out within 2 mV and the first stage within 0.02 mV of those levels. The ties' corners lie below 1 kHz, where the CDS transfer over 214 counts is near 1e-5, and their own noise stays in the .noise result.
