Pixel reset and transfer

.include photodiode.inc
.include charge.inc

* Lower gmin, because the default 1e-12 gives the floating diffusion a false
* drift near 0.2 mV/us through the kit capacitor's series resistor.
.option gmin=1e-15

.param qsig={0.85*q_fs}
.csparam qsig={0.85*q_fs}
.param iref=1.375u vpin=1.0
.csparam vpin=1.0

* power up from rest
Vdda vdda 0 PWL(0 0 2n {vdd})

* Drive the row lines. The shutter holds tx open from power-up until 50 ns
* after rst falls, so the photodiode starts the row as a dark transfer at the
* reset level leaves it, and it ends with a flushed reset as a row does. The
* row is a 140 ns reset whose first 20 ns pull the reset drain low, 200 ns of
* settling, tx for 150 ns and 440 ns of settling. The shutter lasts 2 us
* longer than the row needs, because the column load's filtered gate charges
* from its 1.375 uA reference through rppd, about 1.5 us at ss_cold.
Vsel sel_drive 0 PWL(0 0 5n 0 6n {vdd})
Vrst rst_drive 0 PWL(0 0 5n 0 6n {vdd} 2240n {vdd} 2241n 0 2340n 0 2341n {vdd} 2480n {vdd} 2481n 0)
Vrd rd_drive 0 PWL(0 0 2n {vdd} 2100n {vdd} 2101n 0 2120n 0 2121n {vdd} 2340n {vdd} 2341n 0 2360n 0 2361n {vdd})
Vtx tx_drive 0 PWL(0 0 2n {vdd} 2290n {vdd} 2291n 0 2680n 0 2681n {vdd} 2830n {vdd} 2831n 0)

* load them as 2048-pixel row lines
Rsel sel_drive sel 2k
Csel sel 0 2p
Rrst rst_drive rst 2k
Crst rst 0 2p
Rrd rd_drive rd 2k
Crd rd 0 2p
Rtx tx_drive tx 2k
Ctx tx 0 2p

* dark pixel
Xpd_dark pd_dark 0 photodiode
Xdark vdda pd_dark tx rst rd sel col_dark 0 pixel
Xload_dark col_dark ib_dark vdda 0 vdda 0 colload
Iref_dark vdda ib_dark PWL(0 0 2n {iref})
Rref_dark vdda ib_dark 1G
Ccol_dark col_dark 0 2p

* Idle twin of the dark pixel, which gets the shutter but no transfer. The column
* line and its load still settle for some hundred ns after rst falls, and fd
* follows them through the follower's gate, so the dark step is taken against
* this pixel's own drift.
Vtx_idle tx_idle_drive 0 PWL(0 0 2n {vdd} 2290n {vdd} 2291n 0)
Rtx_idle tx_idle_drive tx_idle 2k
Ctx_idle tx_idle 0 2p
Xpd_idle pd_idle 0 photodiode
Xidle vdda pd_idle tx_idle rst rd sel col_idle 0 pixel
Xload_idle col_idle ib_idle vdda 0 vdda 0 colload
Iref_idle vdda ib_idle PWL(0 0 2n {iref})
Rref_idle vdda ib_idle 1G
Ccol_idle col_idle 0 2p

* lit pixel at 85 % of full scale, charge collected after the shutter closes
Xpd_lit pd_lit 0 photodiode qsig={qsig} ton=2300n tlen=100n
Xlit vdda pd_lit tx rst rd sel col_lit 0 pixel
Xload_lit col_lit ib_lit vdda 0 vdda 0 colload
Iref_lit vdda ib_lit PWL(0 0 2n {iref})
Rref_lit vdda ib_lit 1G
Ccol_lit col_lit 0 2p

* over-exposed pixel at five times full scale
Xpd_bright pd_bright 0 photodiode qsig={5*q_fs} ton=2300n tlen=100n vpin={vpin}
Xbright vdda pd_bright tx rst rd sel col_bright 0 pixel
Xload_bright col_bright ib_bright vdda 0 vdda 0 colload
Iref_bright vdda ib_bright PWL(0 0 2n {iref})
Rref_bright vdda ib_bright 1G
Ccol_bright col_bright 0 2p

* Test pixel. qsig is pulled out of pd while tx is open, so its fd step
* gives C_FD in the same run without going through the photodiode model.
Xpd_test pd_test 0 photodiode
Itest pd_test 0 PULSE(0 {qsig/60n} 2705n 0.5n 0.5n 59.5n 1)
Xtest vdda pd_test tx rst rd sel col_test 0 pixel
Xload_test col_test ib_test vdda 0 vdda 0 colload
Iref_test vdda ib_test PWL(0 0 2n {iref})
Rref_test vdda ib_test 1G
Ccol_test col_test 0 2p

.control
save v(xdark.fd) v(xidle.fd) v(xlit.fd) v(xtest.fd) v(xbright.fd) v(col_dark) v(col_lit) v(xlit.source)
tran 0.5n 3280n uic

* take the levels before and after the transfer
meas tran fd_reset_v find v(xdark.fd) at=2675n
meas tran col_reset_v find v(col_dark) at=2675n
meas tran fd_dark_end find v(xdark.fd) at=3270n

* Take the dark pixel against its twin as one vector, because meas keeps only
* seven digits and a 0.25 LSB step is 36 uV on 2.4 V.
let twin_uv = 1e6*(v(xdark.fd) - v(xidle.fd))
meas tran twin_start_uv find twin_uv at=2675n
meas tran twin_end_uv find twin_uv at=3270n
meas tran fd_idle_start find v(xidle.fd) at=2675n
meas tran fd_idle_end find v(xidle.fd) at=3270n
meas tran fd_lit_start find v(xlit.fd) at=2675n
meas tran fd_lit_end find v(xlit.fd) at=3270n
meas tran col_lit_start find v(col_lit) at=2675n
meas tran col_lit_end find v(col_lit) at=3270n
meas tran fd_test_start find v(xtest.fd) at=2675n
meas tran fd_test_end find v(xtest.fd) at=3270n
meas tran fd_bright_end find v(xbright.fd) at=3270n

* express the dark step in high-gain LSB at fd, less the idle pixel's drift
let sf_gain = (col_lit_start - col_lit_end)/(fd_lit_start - fd_lit_end)
let dark_change = fd_dark_end - fd_reset_v
let idle_change = fd_idle_end - fd_idle_start
let dark_shift_lsb = abs(twin_end_uv - twin_start_uv)*sf_gain/122
let idle_drift_lsb = abs(idle_change)*sf_gain/122e-6

* compare the lit step with qsig/C_FD; the drift is common to all three pixels
let c_fd = qsig/(fd_test_start - fd_test_end + dark_change)
let c_fd_ff = c_fd*1e15
let charge_error_pct = 100*abs((fd_lit_start - fd_lit_end + dark_change)*c_fd/qsig - 1)

* select device's drop at the reset level and at 85 % of full scale
let sel_drop = v(xlit.source) - v(col_lit)
meas tran sel_reset_v find sel_drop at=2675n
meas tran sel_85_v find sel_drop at=3270n
let sel_drop_reset_mv = 1e3*sel_reset_v
let sel_drop_85_mv = 1e3*sel_85_v

* fd above the pinning voltage after five times full scale
let fd_over_pin_mv = 1e3*(fd_bright_end - vpin)
print sf_gain dark_shift_lsb idle_drift_lsb c_fd_ff charge_error_pct sel_drop_reset_mv sel_drop_85_mv fd_over_pin_mv
.endc
.end
