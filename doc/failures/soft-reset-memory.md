# Reset memory of the soft reset

rst and its drain were both at vdda, so fd approached its reset level through the reset device's subthreshold tail and never reached it. On the extracted core a 100 ns reset restored 22 to 32 % of a small signal at tt and none at ss. A high-gain half-scale row at ss_cold read 494 after dark rows and 524 after three low-gain rows at 90 % of their range, and the column line's reset level was 1.270 V after dark rows and 1.052 to 1.066 V after bright ones. The row benches started fd at 2.5 V by an initial condition, above the level that the reset reaches at ss, so no bench row at ss was ever reset, and image_lag and steady_rows there compared rows that had never been reset.

The reset device's drain is now a row line of its own, rd. The logic's px_flush pulls it low for the first counts of the pixel reset while rst is on, so fd is first set to the line's low level whatever the previous row left, and then soft-resets from there to about 2.01 V at ss_cold. A reset to vdda was not used, because the select device's gate would then sit at the follower's level and drop 26 to 56 mV with the signal, an fd at vdda pinches the transfer gate, and a gate boost above vdda needs 4.1 to 4.5 V on the 3.3 V oxide. The row benches drive rd from px_flush through a kit NOR gate, which also takes the start-up shutter's flush, and through the same level shifter, inverters and row-line RC as rst and tx. fd starts at 0 V, below its reset level at every corner.

The history bench converts three low-gain rows at 90 % of their range, a high-gain half-scale row and a dark row, and the same half-scale row after a dark row. The half-scale codes now agree within 0.22 LSB at every corner, against 30 LSB before, and the ratio of the two ranges' codes per charge is 4.001 to 4.009. The column line's reset level still sits 11.7 to 20.3 mV higher after the bright rows (see Reset level after bright rows).
