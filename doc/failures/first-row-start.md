# First row after start-up

At ss_hot the conversion bench read a column settling error of 2.5 LSB in its first row and 0.18 LSB in its second. The transient starts from zero (uic), so the floating diffusion sat near 0 V and the column line at 0 V until the first reset. The reset then lifted the column line by 1.2 V in 30 ns, with both column-load devices leaving triode, and the step coupled about 70 mV into the load's cascode gate. That node is fed by 1.4 uA through the 0.5 V level-shift device, about 380 kOhm, so it recovered with a time constant near 150 ns and was still moving when the amplifier sampled.

Between rows of a running sensor the column line moves only between reset and signal levels, with the load in saturation, and only the cascode's gate-drain overlap couples into the gate. The bench therefore starts the floating diffusion at 2.5 V, between its reset levels at the corners. The kit's cap_cmim holds its charge on an inner node behind 55 mOhm, so the initial condition is set on that node too; on the outer node alone it was lost at the first step. With this start the first row reads 0.17 to 0.25 LSB at ss_hot and 0.11 LSB at ss_cold.
