# Column gain spread from the pixel's capacitor

The first mismatch run of the fpn bench (30 samples at tt, pixel and ramp at mm = 0) gave a gain sigma over mean of 0.23%, against 0.15% allowed and 0.08% expected from the amplifier's capacitor ratio. The pixel passed mm to its transistors but not to its cap_cmim, and the kit draws cap_cmim mismatch unless mm_ok is 0. The floating diffusion's 16 um2 capacitor has a sigma of 1%/sqrt(16) = 0.25%, which is the spread that was read.

Fix: the pixel's capacitor takes mm_ok = mm like its transistors, so the fpn bench holds the whole pixel nominal, as the specification sets the column's own spread.
