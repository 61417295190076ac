# Amplifier settling on the extracted core

The row colamp_settling holds the settling of a full-scale high-gain step (125 mV on col, 500 mV at out) to 0.25 LSB (0.03 % of the step) within 300 ns, in the colamp bench. On the schematic it reads 182 to 271 ns over the four corners. On the extracted core it reads 216 to 329 ns, and misses at ff_hot. The miss is a tail of about 0.4 mV at out that decays with a time constant near 100 ns, after an overshoot of 0.4 mV at about 200 ns.

| Attempt | Change | tt | ss_hot | ff_hot | Outcome |
|---|---|---|---|---|---|
| Start | first drawn core, amplifier at 9 uA | 334 ns | not run | not run | out 20 mV low 100 ns after release |
| 1 | core rewired by net groups with vss shields (az_amp to ibias_amp 4.3 to 0.01 fF, out to ramp 24 to 1.4 fF), amplifier at 16 uA | 276 ns | 250 ns | 329 ns | kept |
| 2 | clamp sense device 4 um long instead of 2 um, to cut its current at full scale | 348 ns | 389 ns | 377 ns | rejected |
| 3 | clamp dead-zone sink 1.2 um wide instead of 0.3 um, to hold the sense node down | 278 ns | 249 ns | 327 ns | no effect, rejected |

Attempts 2 and 3 were run on the extracted netlist with the one device changed in both the netlist and a copy of the schematic, by `signoff sim` of the colamp bench. A schematic run with 1 fF added from out to ibias_amp settled in 180 ns at tt and 265 ns at ff_hot, so the remaining coupling into the bias reference is not the cause either. The tail is not yet traced to one node. Out carries 144 fF of wiring on the extracted core, and the clamp's sense node 23 fF.

The step that the conversion depends on is the transfer's, and the signal crossing of a full-scale row comes about 4 us after it, so the tail does not reach a code. The row stays open in `signoff/pending` with its best figure, 329 ns at ff_hot on the extracted core.
