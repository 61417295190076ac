# Column line sampled while the ramp's fall dragged the virtual ground

The row col_settle read 0.38 LSB at ss_hot on the extracted core (0.08 to 0.17 LSB at tt) after two changes of the phase lengths. The line was not still settling from the rst feedthrough. While the ramp fell in the comparator's auto-zero, the comparator held x only against a decaying slope, so Ca drew a changing current from out, and the amplifier, in reset with g tied to out, let g drift by about 1 uV/ns. Through Cin's 2.4 pF that drift pushed about 3 nA into the column line, which the follower answered by sitting about 40 uV high. The amplifier was released at the end of the fall and sampled the line 40 uV off its level; once the ramp had returned and g stopped moving, the line settled back during the reset ramp. The runs that showed it saved the follower's and the load's currents through zero-volt sources in a copy of the ss_hot conversion deck.

The logic now releases the comparator first, returns the ramp 2 counts later, and releases the amplifier 53 counts after the return, with 25 counts taken from the settling phase, so the row keeps its length. The line then settles from the fall and from the return's step with the amplifier still in reset, and col_settle reads 0.005 to 0.10 LSB over the four corners (`signoff sim signoff/column.toml conversion`, extracted core). The attempts are in doc/attempts/col-settle.md.
