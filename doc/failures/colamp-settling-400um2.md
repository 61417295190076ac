# Amplifier settling after the 400 um2 capacitor units

Doubling the unit capacitor to 400 um2 halved the capacitors' share of the gain sigma, but the amplifier then settled a full-scale step to 0.25 LSB in 314 ns at tt and 376 ns at ss_cold, against 300 ns. The output sees Ca in series with Cr and Cf in series with Cin, about 1.2 pF, and at 9 uA the input device is already near weak inversion, so only more current speeds it up. Its bias mirror (XMref and XMmirror, 1.1 um2 each) also set the core current to 12% sigma, and a slow column settled in 341 ns at ff_hot.

The load and cascode were raised to 16 uA (XMp and XMpc 16u wide) and the mirror devices were made 4.4u by 1u. More current alone raised the virtual ground by 30 mV at ff_hot, so the output clamp, whose gate sits at ibias, started to conduct at full scale, the high gain fell to 3.92 and the step took 487 ns. The input device was widened to 36u to keep its current density and the virtual ground where they were. A 2u-long mirror matched better, but it moved ibias down by 15 mV, the clamp's sense node then rose to 0.18 V in a full-scale step at ff_hot, and the step settled 54 ns later, so the mirror stays at 1u.

On the schematic, settling is now 212 ns at tt, 235 ns at ss_cold, 271 ns at ss_hot and 182 ns at ff_hot, the core current sigma is 6%, and the phase margins are 92 to 99 deg (`signoff sim signoff/column.toml stability colamp --schematic`). Above 16 uA the settling time no longer falls: 18 uA gave the same 271 ns at ss_hot.

The extracted core settles in 216 to 329 ns and still misses at ff_hot, with a 0.4 mV tail at out. In the extracted colamp deck at ff_hot, removing the clamp's shunt left the tail as it was (331 ns), while removing the sense device gave 254 ns and halving its width gave 239 ns, so the tail comes from the sense device's current out of out. Halving the sense device on the schematic, however, slowed ss_hot to 318 ns, so the device was left at 0.7u. The sense device's current was not the whole story: saved bias nodes showed the step's charge, coupled through the sense device's gate into ibias_amp and through the cascode into pcas, settling out of the PMOS bias stack with a time constant near 90 ns. The stack now runs at 2 uA with diodes twice as wide, and the extracted core settles in 191 to 268 ns (doc/attempts/colamp-settling.md).
