# Dark code of the first row

Seven high-gain rows at tt (four dark, one at half scale, two dark) read 24, 2, 1, 1, 471, 2 and 2. The row benches start with uic, so pd and the transfer gate's pd side start at 0 V, a state that no running sensor has, and the first transfer moves the charge that brings them to their running level. The first dark row read about 24 LSB high. In a pixel-only deck, not kept in the project, the same first row read 39 LSB high with the old transfer gate and 16 LSB low with the present one (LSB at fd), so a change of the pixel moves this error and cannot remove it. The conversion and fpn benches took their dark row from that row, so the dark code of 24 was a start-up artefact and not a black level.

The row include now holds rst and tx high from 50 ns to 1 us and 1.05 us, through kit OR gates in front of the row drivers. This start-up shutter sits inside the 2.5 us that the ramp's mirror needs before the first row anyway, so it costs no simulated time. tx falls 50 ns after rst, so the first row starts from the state that a dark transfer leaves. The first two dark rows of the over-exposure bench agree within 0.05 LSB at tt and 0.39 LSB at worst (ss_hot), from `signoff sim signoff/column.toml overexposure --corner tt,ss_cold,ss_hot,ff_hot` on the schematic, and the conversion bench reads a dark code of 0 and a mid-scale code of 511 at tt (`signoff sim signoff/column.toml conversion --corner tt`).
