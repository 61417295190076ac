# Image lag attempts

The lag row (image_lag) holds the dark row after a row at five times the high-gain full scale to within 1 LSB of the dark row before it. At the start it read about 14 LSB at tt, ss_cold and ff_hot. The mechanism is in Image lag from the transfer gate's pd side.

The first three attempts were sized in a pixel-only deck (pixel, column load and 2 pF column line, rst and tx through the row line's RC, 2 us rows, one of them bright after two or three dark ones), run with `signoff sim` and not kept in the project. Its figure is the fd step of the dark row after the bright row less that of the dark row before it, in high-gain LSB at fd (144 uV). The last row comes from the over-exposure bench on the whole column.

| Attempt | Change | Lag at tt | Worst corner | Outcome |
|---|---|---|---|---|
| Start | tx to vdd, 0.5/0.5 um, kit diffusion on pd | 18.1 LSB (pixel deck) | not run | about 14 LSB in the column (review) |
| 1 | tx high level lowered to 1.8, 2.0, 2.2 and 2.4 V, so the channel pinches off on pd | 0.6 to 1.1 LSB after two dark rows, 1.35 LSB after three (1.8 V) | not run | rejected |
| 2 | as 1, with the gate 1 and 2 um long to cut DIBL (20, 7 and 2.6 mV/V) | 0.67 to 1.99 LSB | not run | rejected |
| 3a | no diffusion on pd (ad = pd = 0), tx to vdd, 0.5/0.5 um | 0.75 LSB | 0.86 LSB (ff_hot) | met, little margin |
| 3b | as 3a, 0.3/0.5 um | 0.48 LSB | 0.55 LSB (ff_hot) | kept |
| 3b in the column | over-exposure bench, lag_lsb | 0.50 LSB | 0.60 LSB (ss_hot) | met |

Attempts 1 and 2 remove the fd dependence but not the lag. With the channel pinched off, pd charges to its final level through a subthreshold tail, and a dark transfer leaves pd where the next one finds it, so the tail continues over the rows. With fd held fixed, pd at the end of each transfer rose by about 45 mV per decade of rows over 20 rows, and the charge left in the well moved with it by about 0.34 fF times that rise. A bright transfer restarts the tail, so the lag grows with the log of the number of dark rows before the bright one, and a sensor running for thousands of rows would read about 10 LSB. The pixel-only figures above are therefore not comparable with a running sensor.

Attempt 3 removes the junction whose charge followed fd. With tx at vdd, pd equals fd when tx closes, so no tail carries over, and what is left of the fd dependence is the gate's overlap and gate-edge junction on pd. The figures of the last row come from the over-exposure bench of the CI run (`signoff run signoff/column.toml`) on the extracted core, whose deck holds the step control's charge tolerance at 0.1 fC.
