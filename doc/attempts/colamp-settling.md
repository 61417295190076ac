# Amplifier settling on the extracted core

The row colamp_settling holds the settling of a full-scale high-gain step (125 mV on col, 500 mV at out) to 0.25 LSB (0.03 % of the step) within 300 ns, in the colamp bench. On the schematic it reads 182 to 271 ns over the four corners. On the extracted core it reads 216 to 329 ns, and misses at ff_hot. The miss is a tail of about 0.4 mV at out that decays with a time constant near 100 ns, after an overshoot of 0.4 mV at about 200 ns.

| Attempt | Change | tt | ss_hot | ff_hot | Outcome |
|---|---|---|---|---|---|
| Start | first drawn core, amplifier at 9 uA | 334 ns | not run | not run | out 20 mV low 100 ns after release |
| 1 | core rewired by net groups with vss shields (az_amp to ibias_amp 4.3 to 0.01 fF, out to ramp 24 to 1.4 fF), amplifier at 16 uA | 276 ns | 250 ns | 329 ns | kept |
| 2 | clamp sense device 4 um long instead of 2 um, to cut its current at full scale | 348 ns | 389 ns | 377 ns | rejected |
| 3 | clamp dead-zone sink 1.2 um wide instead of 0.3 um, to hold the sense node down | 278 ns | 249 ns | 327 ns | no effect, rejected |
| 4 | bias stack at 2 uA: XMmirror 8.8 um wide, XMpbias 2 um, XMpcas 4 um, so that the load stays at 16 uA | 191 ns | 254 ns | 268 ns | kept, row met at every corner |

Attempts 2 and 3 were run on the extracted netlist with the one device changed in both the netlist and a copy of the schematic, by `signoff sim` of the colamp bench. A schematic run with 1 fF added from out to ibias_amp settled in 180 ns at tt and 265 ns at ff_hot. Out carries 144 fF of wiring on the extracted core, and the clamp's sense node 23 fF.

## The tail traced

The extracted colamp deck at ff_hot, with the bias nodes saved, shows the tail in the PMOS bias stack. The full-scale step at out couples charge into ibias_amp (through the clamp sense device's gate, whose well and source are out, and 0.56 fF of wiring) and into pcas (through the cascode's gate-drain capacitance and 0.53 fF of wiring). The mirror passes the charge on ibias_amp into the stack, and pbias, which carries the load's 128 um2 of gate and was fed by a 1 uA diode of W/L 1/4, sat 1.9 mV low 60 ns after the step and recovered with a time constant near 90 ns; the load current followed, and out overshot its final value by 0.43 mV at 520 ns. In that deck alone:

| Change | ff_hot |
|---|---|
| none | 329 ns |
| 0.2 pF, 0.5 pF from ibias_amp to vss | 345, 371 ns |
| sense device's gate on an ideal source at ibias_amp's level | 239 ns |
| out to ibias_amp wiring removed | 306 ns |
| both | 272 ns |
| sense device 0.35 um wide | 240 ns |
| bias stack at 2 uA (attempt 4) | 266 ns |
| bias stack at 2 uA, sense device 0.35 um wide | 186 ns |

A capacitor on ibias_amp does not help, because the mirror passes on the same charge, only more slowly. The paths into ibias_amp and into pcas push the stack in opposite directions, so a change to either moves their balance, which the corners shift (a 0.35 um sense device had slowed the schematic at ss_hot to 318 ns). Attempt 4 does not depend on that balance: with twice the current and twice the diode widths, pbias recovers in half the time, and the load is eight times its diode rather than sixteen. The stack costs 1 uA more from vdda.

Attempt 4 settles in 183 to 241 ns on the schematic (`signoff sim signoff/column.toml colamp --schematic`) and 191 to 268 ns on the extracted core (`signoff sim signoff/column.toml colamp`), with high gain 3.977 to 3.984, and `signoff run signoff/core.toml` still ends in SIGNOFF PASS.
