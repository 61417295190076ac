* Column row bench

.include ../cells/core.spice
.include ../cells/column.spice
.include photodiode.inc

.include references.inc

* Start vdda at its level, because its uic step from 0 V into the column's
* capacitors stalled the solver at ff_hot.
.ic v(vdda)={vdd}

* column and its 1536-row column line
Xcol vdda vddl vddd 0 pd tx rst rd sel ibias_load ibias_amp ibias_cmp
+ az_amp_d az_cmp_d gain_d bias_bypass_d cmp col ramp column mm_pixel={mm_pixel}
Ccol col 0 2p

* the array's ramp, placed once beside the column, with its reset phase
Xramp iramp vramp0 ramp_rst ramp_rst_b ramp vdd_ramp 0 ramp mm={mm_ramp}
Xbuf_ramp_rst ramp_rst_l ramp_rst_d vddd 0 sg13g2_buf_1
Xls_ramp_rst ramp_rst_l ramp_rst ramp_rst_b vddd vdd_ramp 0 levelshift
Cw_ramp_rst ramp_rst 0 10f
Cw_ramp_rst_b ramp_rst_b 0 10f

* photodiode
Xpd pd 0 photodiode

* Start-up shutter. rst and tx are held high while the ramp's mirror charges,
* and tx falls 50 ns after rst, so the photodiode is empty. From the uic
* start, with pd at 0 V, the first dark row read 24 LSB above the next ones.
* The shutter then resets, with the reset drain pulled low, and transfers
* once more as a dark row does, because the charge that the photodiode keeps
* follows the floating diffusion's level when tx closes.
Vshutter_rst shutter_rst_src 0 pwl(0 0 50n 0 50.3n {vddl} 1u {vddl} 1.0003u 0 1.3u 0 1.3003u {vddl} 1.44u {vddl} 1.4403u 0)
Rshutter_rst shutter_rst_src shutter_rst 1k
Vshutter_tx shutter_tx_src 0 pwl(0 0 50n 0 50.3n {vddl} 1.05u {vddl} 1.0503u 0 1.64u 0 1.6403u {vddl} 1.84u {vddl} 1.8403u 0)
Rshutter_tx shutter_tx_src shutter_tx 1k
Vshutter_flush shutter_flush_src 0 pwl(0 0 1.3u 0 1.3003u {vddl} 1.32u {vddl} 1.3203u 0)
Rshutter_flush shutter_flush_src shutter_flush 1k
Xshutter_rst rst_request px_rst_d shutter_rst vddd 0 sg13g2_or2_1
Xshutter_tx tx_request px_tx_d shutter_tx vddd 0 sg13g2_or2_1

* invert the flush requests, so the reset drain is low while one is high
Xshutter_flush rd_request px_flush_d shutter_flush vddd 0 sg13g2_nor2_1

* logic in Icarus, clock inside; the first node of each list is the top bit
Vrst_n rst_n_a 0 pwl(0 0 20n 0 20.3n {vddl})
Alogic_in [rst_n_a start_a gain_hi_a cmp] [rst_n_d start_d gain_hi_dig cmp_dig] logic_in
.model logic_in adc_bridge in_low={0.4*vddl} in_high={0.6*vddl} rise_delay=0.2n fall_delay=0.2n
Alogic [rst_n_d start_d gain_hi_dig cmp_dig] [px_rst_dig px_flush_dig px_tx_dig az_amp_dig az_cmp_dig ramp_rst_dig gain_dig
+ bias_bypass_dig valid_dig over_dig under_dig c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_cosim.vvp"] delay=1n
Alogic_out [px_rst_dig px_flush_dig px_tx_dig az_amp_dig az_cmp_dig ramp_rst_dig gain_dig bias_bypass_dig valid_dig over_dig
+ under_dig c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] [px_rst_d px_flush_d px_tx_d az_amp_d az_cmp_d ramp_rst_d gain_d
+ bias_bypass_d valid over under code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n

* loads of the phase inputs
Cphase_az_amp az_amp_d 0 2f
Cphase_az_cmp az_cmp_d 0 2f
Cphase_ramp_rst ramp_rst_d 0 2f
Cphase_gain gain_d 0 2f
Cphase_flush px_flush_d 0 2f

* row driver into a 2048-pixel row line
Xrow_rst rst_request rst vddd vrow row_driver
Xrow_tx tx_request tx vddd vrow row_driver
Xrow_rd rd_request rd vddd vrow row_driver
Vsel sel_src 0 pwl(0 0 10n 0 10.5n {vdd})
Rsel1 sel_src sel_mid 1.6k
Csel1 sel_mid 0 2.5p
Rsel2 sel_mid sel 1.6k
Csel2 sel 0 2.5p

.subckt row_driver in line vddd vrow
Xbuf in_l in vddd 0 sg13g2_buf_1
Xshift in_l shifted shifted_b vddd vrow 0 levelshift
XMP1 drive shifted vrow vrow sg13_hv_pmos w=4u l=0.45u
XMN1 drive shifted 0 0 sg13_hv_nmos w=2u l=0.45u
XMP2 near drive vrow vrow sg13_hv_pmos w=24u l=0.45u ng=4
XMN2 near drive 0 0 sg13_hv_nmos w=12u l=0.45u ng=2
R1 near mid 1.6k
C1 mid 0 2.5p
R2 mid line 1.6k
C2 line 0 2.5p
.ends row_driver

* write the row table for the post script
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Keep the largest step under the 1 ns d_cosim delay, because d_cosim cuts a
* longer step back and the solver then stalls at a phase edge. Start with uic,
* because the floating diffusion and the photodiode hold no DC level and the
* operating point does not converge. The deck sets tstop, and its first row
* starts at 2.5 us, once the ramp's 0.5 uA mirror has charged its gates.
* The run pauses at the comparator's first falling edge after tlast, in the
* last signal ramp, and ends 20 ns later, once the synchronized edge
* has stopped the counter. tstop only bounds a run with no such edge.
stop when time > $&tlast when v(cmp) < 0.5
tran 0.1n $&tstop 0 0.9n uic
let edge = time[length(time) - 1]
let run_end = edge + 20n
delete all
stop when time > $&run_end
resume

* column power over the first whole row, references drawn from vdda
meas tran vdda_ua avg i(Vdda) from=2.5u to=8.5u
meas tran vddl_ua avg i(Vddl) from=2.5u to=8.5u
let column_uw = -1e6 * (vdda_ua * v(vdda_src)[0] + vddl_ua * v(vddl_src)[0])
echo "column_uw = $&column_uw"
let ramp_rst = v(ramp_rst_d)
let az_amp = v(az_amp_d)
let x = v(xcol.xcore.x)
let amp_out = v(xcol.xcore.out)
let gate_amp = v(xcol.pbias_amp_f)
let gate_cmp = v(xcol.ibias_cmp_f)
let gate_load = v(xcol.xload.shift_f)
let well_over_pin = v(xpd.well) - v(xpd.pin)
wrdata rows.txt ramp_rst az_amp cmp col ramp over x amp_out gate_amp gate_cmp gate_load well_over_pin
rusage time
.endc
