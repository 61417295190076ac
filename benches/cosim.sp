Column logic co-simulation, one row

* supplies, the logic's own vddd at the comparator level
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddl}
Vdd_ramp vdd_ramp 0 {vdd}

* ramp references
Iramp vdd_ramp iramp 0.5u
Riramp vdd_ramp iramp 1G
Vref vref 0 1.8
Rvramp0 vref vramp0 100

* row controls: reset released at 20 ns, start from 40 ns to 60 ns, high gain
Vrst_n rst_n_src 0 PWL(0 0 20n 0 20.5n {vddl})
Vstart start_src 0 PULSE(0 {vddl} 40n 0.5n 0.5n 20n 10u)
Vgain_hi gain_hi_src 0 {vddl}
Rrst_n rst_n_src rst_n 1k
Rstart start_src start 1k
Rgain_hi gain_hi_src gain_hi 1k

* logic, with the clock inside Icarus
Aadc [rst_n start gain_hi cmp] [rst_n_d start_d gain_hi_d cmp_d] logic_in
.model logic_in adc_bridge in_low={0.3 * vddl} in_high={0.7 * vddl} rise_delay=0.2n fall_delay=0.2n

Alogic [rst_n_d start_d gain_hi_d cmp_d]
+ [px_rst_d px_tx_d az_amp_dd az_cmp_dd ramp_rst_dd gain_dd valid_d over_d under_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ column_logic
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_cosim.vvp"] delay=1n

Adac [px_rst_d px_tx_d az_amp_dd az_cmp_dd ramp_rst_dd gain_dd valid_d over_d under_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [px_rst px_tx az_amp_d az_cmp_d ramp_rst_d gain_d valid over under
+ code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n

* phase buffers on the logic supply
Xbuf_az_amp az_amp_l az_amp_d vddd 0 sg13g2_buf_1
Xbuf_gain gain_l gain_d vddd 0 sg13g2_buf_1
Xbuf_ramp_rst ramp_rst_l ramp_rst_d vddd 0 sg13g2_buf_1
Xbuf_az_cmp az_cmp az_cmp_d vddd 0 sg13g2_buf_1
Xinv_az_cmp az_cmp_b az_cmp_d vddd 0 sg13g2_inv_1

* level shifters
Xls_az_amp az_amp_l az_amp az_amp_b vddd vdda 0 levelshift
Xls_gain gain_l gain gain_b vddd vdda 0 levelshift
Xls_ramp_rst ramp_rst_l ramp_rst ramp_rst_b vddd vdd_ramp 0 levelshift

* switch gates of the core and wire
Caz_amp az_amp 0 30f
Caz_amp_b az_amp_b 0 30f
Cgain gain 0 30f
Cgain_b gain_b 0 30f
Caz_cmp az_cmp 0 15f
Caz_cmp_b az_cmp_b 0 15f

* ramp into Cr, with Ca returning to the held amplifier output
Xramp iramp vramp0 ramp_rst ramp_rst_b ramp vdd_ramp 0 ramp
Cw_ramp ramp 0 30f
XCr1 x ramp cap_cmim w=14.14u l=14.14u
XCr2 x ramp cap_cmim w=14.14u l=14.14u
XCa1 x 0 cap_cmim w=14.14u l=14.14u
XCa2 x 0 cap_cmim w=14.14u l=14.14u
Rx x xhold 10G
Vxhold xhold 0 0.6

* Bench-only comparator stand-in. It stores the ramp level when az_cmp falls,
* and the pixel signal lowers the trip point by 300 counts of 488 uV from 1100 ns.
Btrack track 0 V = v(ramp)
Strack track stored az_cmp 0 track_switch
.model track_switch sw vt={vddl / 2} vh=0.1 ron=1k roff=1e12
Cstored stored 0 1p
Vsignal signal_src 0 PWL(0 0 1100n 0 1110n 146.5m)
Rsignal signal_src signal 1k
Csignal signal 0 1p
Bcmp cmp_ideal 0 V = {vddl} * 0.5 * (1 + tanh((v(ramp) - v(stored) + v(signal)) / 0.5m))
Rcmp_delay cmp_ideal cmp_raw 10k
Ccmp_delay cmp_raw 0 1p
Xbuf_cmp cmp cmp_raw vddd 0 sg13g2_buf_1
Cw_cmp cmp 0 5f

.control
save v(ramp) v(stored) v(cmp) v(ramp_rst) v(az_cmp) v(valid) v(vddd)
+ v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* Keep the largest step under the 1 ns d_cosim delay and the print step at 0.1 ns.
* Longer steps make d_cosim cut them back, and the solver then stalls at a phase edge.
tran 0.1n 6050n 0 0.9n

* read the code 20 ns after valid rises
let half = v(vddd)[0] / 2
meas tran t_valid when v(valid)=$&half rise=1
let t_read = t_valid + 20n
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran level find v(code$bit) at=$&t_read
  if $bit = 11
    let code = code - 2048 * (level gt half)
  else
    let code = code + weight * (level gt half)
  end
  let weight = weight * 2
end
meas tran valid_level find v(valid) at=$&t_read
let valid_seen = valid_level gt half
echo "code = $&code"
echo "valid = $&valid_seen"

* cpu time of this run, Icarus included
shell tclsh $ROOT/benches/cpu_seconds.tcl
.endc
.end
