# Column line creep in a dark row at ss_hot

In a dark row at ss_hot the column line rose by 123 to 128 uV between the reset and the signal crossing on the extracted core, and the dark code was -2. On the schematic core the conversion deck read +112 uV. The creep was taken for the line still settling from the transfer, but a copy of the ss_hot conversion deck with fd, pd, the load's gates and the amplifier's g saved showed otherwise. With the transfer pulse removed, the line moved by -9 uV between the crossings. With it, fd ended 125 uV higher and stayed there, and 1 us after the signal ramp started the line was still 104 uV above its level in the run without the transfer.

fd had never been reset at ss_hot. The row benches started it at 2.5 V by an initial condition, above the level that the soft reset reaches there, and the shutter left it at 2.248 V. With fd as its source, tx at 3.0 V then has a Vgs of 0.75 V and does not turn on. The empty photodiode, which the model holds with 1 aF, rose with the gate to 3.15 V, above fd, and the channel conducted from pd to fd below threshold. When tx fell, the electrons that had left fd were pushed into the well, so each dark transfer moved about 4.4 aC (27 electrons) from fd into the photodiode. That is 0.85 LSB on the line, and the line still settling from the transfer added about 17 uV at the signal crossing.

The flushed reset sets fd to 2.07 V at ss_hot, where the transfer gate conducts, and the start-up shutter ends with a flushed reset and a dark transfer (see the note on the first row after the shutter). The conversion bench now prints the dark row's column change between the comparator's two flips, `dark_col_change_lsb`, which the row `dark_col_change` holds to 0.25 LSB. It reads 0.026 LSB at tt, 0.078 at ss_cold, 0.063 at ss_hot and 0.067 at ff_hot (`signoff sim` of the conversion bench on a copy of the configuration without the core's layout, so on the schematic core). The transfer still starts 10 counts into its phase, because the line had settled from it.
