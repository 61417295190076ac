# Clamp loop ringing on the extracted core

In the row at five times the high-gain full scale, the amplifier's output swung back past its clamped level by 6.0 to 8.0% of the clamp's step on the extracted core, against 2.3 to 3.8% on the schematic and a 5% row. The clamp is a loop: out integrates the load current that the input device no longer takes, and the sense node, loaded by the sense diode, is its second pole. The drawn sense node runs from the bottom row to the shunt with vss shields on both sides and carries 23 fF of wiring, which lowered that pole below the loop's crossover at ff_hot.

The sense diode is now 0.6 um wide instead of 0.3 um. The shunt then needs twice the sense current, so the sense device runs at twice its transconductance and the crossover stays where it was, while the sense pole doubles. The swing-back reads 2.0 to 3.9% on the extracted core and 0% on the schematic (`signoff sim signoff/column.toml overexposure`), and the clamp sits about 80 mV higher. The attempts are in doc/attempts/clamp-ring.md.
