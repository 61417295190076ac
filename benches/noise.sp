Column read noise: .noise of the dark hold state, high gain

* The column is held as between its two conversions: pixel reset and transfer
* off, amplifier and comparator released, ramp at rest. Nodes that only
* capacitors and open switches hold get 10 GOhm to their hold levels, so the
* operating point is the one that the circuit keeps during a row. The input
* source sits on the floating diffusion, so the noise is referred to it.
.param mm_pixel=1 mm_ramp=1
.include ../cells/core.spice
.include ../cells/column.spice
.include photodiode.inc
.include references.inc

* The reset state's operating point fails to converge at ss_cold without a
* shunt on every node. At 1e13 Ohm it is a thousand times weaker than the ties.
.option rshunt=1e13

* static phases, reset state first
Vaz_amp az_amp_d 0 {vddl}
Vaz_cmp az_cmp_d 0 {vddl}
Vramp_rst ramp_rst_d 0 {vddl}
Vgain gain_d 0 {vddl}
Vrst rst 0 {vdd}
Vtx tx 0 0
Vsel sel 0 {vdd}

Xcol vdda vddl vddd vdd_ramp 0 pd tx rst sel ibias_load ibias_amp ibias_cmp iramp vramp0
+ az_amp_d az_cmp_d ramp_rst_d gain_d cmp col ramp column mm_pixel={mm_pixel} mm_ramp={mm_ramp}
Ccol col 0 2p
Xpd pd 0 photodiode
Ccmp cmp 0 5f

* input on the floating diffusion, open until the hold state
Vfd fd_src 0 dc 2 ac 1
Rfd fd_src xcol.xpixel.fd 1e15

* bench ties of the held nodes
Vtie_g tie_g 0 0.6
Rtie_g tie_g xcol.xcore.xamp.g 10G
Vtie_x tie_x 0 0.6
Rtie_x tie_x xcol.xcore.x 10G

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* find the hold levels in the reset state
op
let fd_hold = v(xcol.xpixel.fd)
let g_hold = v(xcol.xcore.xamp.g)
let x_hold = v(xcol.xcore.x)
let out_hold = v(xcol.xcore.out)
let first_hold = v(xcol.xcore.xcmp.first)
print fd_hold g_hold x_hold out_hold
set out_hold = "$&out_hold"
set g_hold = "$&g_hold"
set x_hold = "$&x_hold"
set first_hold = "$&first_hold"

* release the pixel, amplifier and comparator, and tie the held nodes
alter vfd dc = fd_hold
alter rfd = 1m
alter vtie_g dc = g_hold
alter vtie_x dc = x_hold
alter vrst dc = 0
alter vaz_amp dc = 0
alter vaz_cmp dc = 0

* the off switches leak into the ties, so move each tie once by the shift it
* gave, and check that the hold state keeps the reset state's levels
op
let g_shift = v(xcol.xcore.xamp.g) - $g_hold
let x_shift = v(xcol.xcore.x) - $x_hold
alter vtie_g dc = $g_hold - g_shift
alter vtie_x dc = $x_hold - x_shift
op
let out_shift_mv = 1e3 * abs(v(xcol.xcore.out) - $out_hold)
let x_shift_mv = 1e3 * abs(v(xcol.xcore.x) - $x_hold)
let first_shift_mv = 1e3 * abs(v(xcol.xcore.xcmp.first) - $first_hold)
print out_shift_mv x_shift_mv first_shift_mv

* follower gain for the quantization term, and the gain from the floating
* diffusion to the comparator's first stage above the ties' corners
ac lin 1 10k 10k
let sf_gain = mag(v(col))
let hold_gain = mag(v(xcol.xcore.xcmp.first))
print sf_gain hold_gain

* noise at the comparator's first stage; the script weights it by the CDS
* transfer and refers it to the floating diffusion through hold_gain. The
* input-referred spectrum is written too, but it rises without bound above
* the column's bandwidth and is not integrated.
noise v(xcol.xcore.xcmp.first) vfd dec 40 1 10G
* the spectrum is the plot before the integrated noise
setplot previous
wrdata density.txt onoise_spectrum inoise_spectrum
.endc
