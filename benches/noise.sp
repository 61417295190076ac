Column read noise: .noise of the dark hold state, high gain

* The column is held as between its two conversions: pixel reset and transfer
* off, amplifier and comparator released, ramp at rest. Nodes that only
* capacitors and open switches hold are tied to their hold levels, so the
* operating point is the one that the circuit keeps during a row. The input
* source sits on the floating diffusion, so the noise is referred to it.
* The core's inner nets are probed by the names that the drawn core labels
* (xamp_g, xcmp_first), so the deck runs on the extracted core only.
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

Xcol vdda vddl vddd 0 pd tx rst vdda sel ibias_load ibias_amp ibias_cmp
+ az_amp_d az_cmp_d gain_d bias_bypass_d cmp col ramp column mm_pixel={mm_pixel}
Ccol col 0 2p
Vbypass bias_bypass_d 0 0

* the array's ramp, at rest in reset
Xramp iramp vramp0 ramp_rst ramp_rst_b ramp vdd_ramp 0 ramp mm={mm_ramp}
Xbuf_ramp_rst ramp_rst_l ramp_rst_d vddd 0 sg13g2_buf_1
Xls_ramp_rst ramp_rst_l ramp_rst ramp_rst_b vddd vdd_ramp 0 levelshift
Xpd pd 0 photodiode
Ccmp cmp 0 5f

* input on the floating diffusion, open until the hold state
Vfd fd_src 0 dc 2 ac 1
Rfd fd_src xcol.xpixel.fd 1e15

* Bench ties of the held nodes. At 100 MOhm their corners lie below 1 kHz,
* where the CDS transfer is near 1e-5, and they still hold x against the
* auto-zero switch's leakage at ff_hot, which 10 GOhm could not.
Vtie_g tie_g 0 0.6
Rtie_g tie_g xcol.xcore.xamp_g 100Meg
Vtie_x tie_x 0 0.6
Rtie_x tie_x xcol.xcore.x 100Meg
Vtie_bias tie_bias 0 0.4
Rtie_bias tie_bias xcol.ibias_cmp_f 100Meg

* A copy of the ramp on a copy of its column's load (Cr in series with Ca
* and x), in reset, because the column's own ramp node also carries the
* amplifier's noise through Ca and Cr, which the first stage's noise already
* counts. Once released, it is held where a dark row crosses: the sense
* source's current is then its sink's noise current, and the noiseless
* holding resistor adds none.
Iramp_alone vdd_ramp iramp_alone {iramp_ref}
Rramp_alone_ref vdd_ramp iramp_alone 1G
Cramp_alone_ref iramp_alone 0 0.2p
Vrst_alone rst_alone 0 {vdd}
Vrst_b_alone rst_b_alone 0 0
Xramp_alone iramp_alone vramp0 rst_alone rst_b_alone ramp_alone vdd_ramp 0 ramp mm={mm_ramp}
XCr_alone1 x_alone ramp_alone cap_cmim w=6.67u l=30u
XCr_alone2 x_alone ramp_alone cap_cmim w=6.67u l=30u
XCr_alone3 x_alone ramp_alone cap_cmim w=6.67u l=30u
XCr_alone4 x_alone ramp_alone cap_cmim w=6.67u l=30u
XCa_alone1 x_alone 0 cap_cmim w=6.67u l=30u
XCa_alone2 x_alone 0 cap_cmim w=6.67u l=30u
XCa_alone3 x_alone 0 cap_cmim w=6.67u l=30u
XCa_alone4 x_alone 0 cap_cmim w=6.67u l=30u
Rx_alone x_alone 0 1e15
Vramp_hold ramp_hold 0 {vramp0_ref - 0.016}
Vramp_sense ramp_hold ramp_sensed 0
Rramp_hold ramp_sensed ramp_alone 1e15 noisy=0
Hramp_sense ramp_current 0 Vramp_sense 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* find the hold levels in the reset state
op
let fd_hold = v(xcol.xpixel.fd)
let g_hold = v(xcol.xcore.xamp_g)
let x_hold = v(xcol.xcore.x)
let out_hold = v(xcol.xcore.out)
let first_hold = v(xcol.xcore.xcmp_first)
let bias_hold = v(xcol.ibias_cmp_f)
let supply_v = v(vdda_src)
print fd_hold g_hold x_hold out_hold
set out_hold = "$&out_hold"
set g_hold = "$&g_hold"
set x_hold = "$&x_hold"
set first_hold = "$&first_hold"
set supply = "$&supply_v"

* release the pixel, amplifier and comparator, and tie the held nodes
alter vfd dc = fd_hold
alter rfd = 1m
alter vtie_g dc = g_hold
alter vtie_x dc = x_hold
alter vtie_bias dc = bias_hold
alter vrst dc = 0
alter vaz_amp dc = 0
alter vaz_cmp dc = 0

* The off switches and the shunts leak into the ties, and the amplifier
* turns a tenth of a millivolt at g into a rail at out. Bisect each tie until
* out and the first stage sit at their reset-state levels, as in a row.
* Both stages invert, and the ties act on separate nodes, so one loop serves.
let g_span = 0.3
let x_span = 0.3
set g_low = "$&g_hold"
set g_high = "$&g_hold"
set x_low = "$&x_hold"
set x_high = "$&x_hold"
let g_low_v = $g_hold - g_span
let g_high_v = $g_hold + g_span
let x_low_v = $x_hold - x_span
let x_high_v = $x_hold + x_span
set g_low = "$&g_low_v"
set g_high = "$&g_high_v"
set x_low = "$&x_low_v"
set x_high = "$&x_high_v"
repeat 24
  let g_mid_v = ($g_low + $g_high) / 2
  let x_mid_v = ($x_low + $x_high) / 2
  set g_mid = "$&g_mid_v"
  set x_mid = "$&x_mid_v"
  alter vtie_g dc = $g_mid
  alter vtie_x dc = $x_mid
  op
  let out_now = v(xcol.xcore.out)
  let first_now = v(xcol.xcore.xcmp_first)
  if out_now > $out_hold
    set g_low = "$g_mid"
  else
    set g_high = "$g_mid"
  end
  if first_now > $first_hold
    set x_low = "$x_mid"
  else
    set x_high = "$x_mid"
  end
end
let out_shift_mv = 1e3 * abs(v(xcol.xcore.out) - $out_hold)
let x_shift_mv = 1e3 * abs(v(xcol.xcore.x) - $x_hold)
let first_shift_mv = 1e3 * abs(v(xcol.xcore.xcmp_first) - $first_hold)
print out_shift_mv x_shift_mv first_shift_mv

* follower gain for the quantization term, and the gain from the floating
* diffusion to the comparator's first stage above the ties' corners
ac lin 1 10k 10k
let sf_gain = mag(v(col))
let hold_gain = mag(v(xcol.xcore.xcmp_first))
print sf_gain hold_gain

* noise at the comparator's first stage; the script weights it by the CDS
* transfer and refers it to the floating diffusion through hold_gain. The
* input-referred spectrum is written too, but it rises without bound above
* the column's bandwidth and is not integrated.
noise v(xcol.xcore.xcmp_first) vfd dec 40 1 10G
* the spectrum is the plot before the integrated noise
setplot previous
wrdata density.txt onoise_spectrum inoise_spectrum

* ramp reset noise, whose integral over frequency is kT over the ramp's capacitance
noise v(ramp_alone) vfd dec 40 1 100G
setplot previous
wrdata ramp_reset.txt onoise_spectrum

* noise current of the running ramp's sink, with the ramp held at a dark crossing
alter vrst_alone dc = 0
alter vrst_b_alone dc = $supply
alter rramp_hold = 1m
op
let ramp_ua = 1e6 * i(vramp_sense)
print ramp_ua
noise v(ramp_current) vfd dec 40 1 10G
setplot previous
wrdata ramp_sink.txt onoise_spectrum

* every source at the first stage, for the shares of the blocks
noise v(xcol.xcore.xcmp_first) vfd dec 20 1 10G 1
setplot previous
set filetype=ascii
write sources.raw
.endc
