Ramp slope, linearity and reset

* supplies and references
Vdd_ramp vdd_ramp 0 {vdd}
Iramp vdd_ramp iramp 0.537u
Riramp vdd_ramp iramp 1G
Vref vref 0 1.8
Rvramp0 vref vramp0 100

* reset held for 100 ns, released for 1120 counts, then asserted again
Vrst rst_src 0 PULSE({vdd} 0 100n 0.5n 0.5n 4480n 10u)
Vrst_b rst_b_src 0 PULSE(0 {vdd} 100n 0.5n 0.5n 4480n 10u)
Rrst rst_src rst 1k
Rrst_b rst_b_src rst_b 1k

Xdut iramp vramp0 rst rst_b ramp vdd_ramp 0 ramp

* load: Cr into the summing node, whose other capacitor Ca returns to the held amplifier output
Cwire ramp 0 30f
XCr1 x ramp cap_cmim w=6.67u l=30u
XCr2 x ramp cap_cmim w=6.67u l=30u
XCr3 x ramp cap_cmim w=6.67u l=30u
XCr4 x ramp cap_cmim w=6.67u l=30u
XCa1 x 0 cap_cmim w=6.67u l=30u
XCa2 x 0 cap_cmim w=6.67u l=30u
XCa3 x 0 cap_cmim w=6.67u l=30u
XCa4 x 0 cap_cmim w=6.67u l=30u
Rx x xhold 10G
Vxhold xhold 0 0.6

.control
save v(ramp)
tran 0.2n 4800n 0 1n

* slope over the signal-ramp span, 4 ns a count
let span = 1088 * 4n
let t5 = 100.25n + 0.05 * span
let t95 = 100.25n + 0.95 * span
meas tran v_start find v(ramp) at=99n
meas tran v5 find v(ramp) at=$&t5
meas tran v95 find v(ramp) at=$&t95
let slope = (v5 - v95) / (0.9 * 1088)
let slope_uv = slope * 1e6
echo "slope_uv_per_count = $&slope_uv"

* deviation from the straight line through the 5 % and 95 % points
let line = v5 + (time - t5) * (v95 - v5) / (t95 - t5)
let window = (time ge t5) and (time le t95)
let deviation = abs(v(ramp) - line) * window
let inl_uv = vecmax(deviation) * 1e6
echo "ramp_inl_uv = $&inl_uv"

* reset: back within half a count of the held level
let settled = v_start - slope / 2
meas tran t_settle when v(ramp)=$&settled rise=1 from=4580n
let reset_ns = (t_settle - 4580.25n) * 1e9
echo "reset_ns = $&reset_ns"
.endc
.end
