Column load headroom

.include photodiode.inc
.param iref=1.375u

* Reset a pixel on its own load as the pixel bench does, a shutter and then
* a row's flushed reset. The low-gain full scale lies 500 mV below the column
* line's reset level. Both loads get 2 us more before they are read, because
* their filtered sink gates charge from the reference through rppd, about
* 1.5 us at ss_cold.
Vpixel vdda_pixel 0 PWL(0 0 2n {vdd})
Vsel sel_drive 0 PWL(0 0 5n 0 6n {vdd})
Vrst rst_drive 0 PWL(0 0 5n 0 6n {vdd} 2240n {vdd} 2241n 0 2340n 0 2341n {vdd} 2480n {vdd} 2481n 0)
Vrd rd_drive 0 PWL(0 0 2n {vdd} 2100n {vdd} 2101n 0 2120n 0 2121n {vdd} 2340n {vdd} 2341n 0 2360n 0 2361n {vdd})
Vtx tx_drive 0 PWL(0 0 2n {vdd} 2290n {vdd} 2291n 0)
Rsel sel_drive sel 2k
Csel sel 0 2p
Rrst rst_drive rst 2k
Crst rst 0 2p
Rrd rd_drive rd 2k
Crd rd 0 2p
Rtx tx_drive tx 2k
Ctx tx 0 2p
Xpd pd 0 photodiode
Xpixel vdda_pixel pd tx rst rd sel col_pixel 0 pixel
Xload_pixel col_pixel ib_pixel vdda_pixel 0 vdda_pixel 0 colload
Iref_pixel vdda_pixel ib_pixel PWL(0 0 2n {iref})
Rref_pixel vdda_pixel ib_pixel 1G
Ccol_pixel col_pixel 0 2p

* Ramp col on the load under test. 1.5 V in 3 us is slow enough that the
* load's own capacitance draws under 1 % of its current, so the column
* line's 2 pF is left out here.
Vdda vdda 0 PWL(0 0 2n {vdd})
Iref vdda ibias PWL(0 0 2n {iref})
Rref vdda ibias 1G
Vcol col_src 0 PWL(0 0.1 2400n 0.1 5400n 1.6)
Rcol col_src col 100
Xload col ibias vdda 0 vdda 0 colload

.control
save v(col_pixel) v(col) v(xload.mid) i(vcol) i(vdda) @n.xload.xmsink.nsg13_hv_nmos[vdss] @n.xload.xmcas.nsg13_hv_nmos[vdss]
tran 1n 5400n uic

* find the low-gain full scale
meas tran col_reset_v find v(col_pixel) at=2675n
let fullscale_col_v = col_reset_v - 0.5
set fullscale = "$&fullscale_col_v"

* Take each device's margin as its Vds less the kit's own Vdsat (PSP vdss).
let sink_mv = 1000*(v(xload.mid) - @n.xload.xmsink.nsg13_hv_nmos[vdss])
let cas_mv = 1000*(v(col) - v(xload.mid) - @n.xload.xmcas.nsg13_hv_nmos[vdss])
let least_mv = (sink_mv + cas_mv - abs(sink_mv - cas_mv))/2
let load_ua = -1e6*i(vcol)
let block_ua = load_ua - 1e6*i(vdda)

* read the margins at full scale and at 0.25 V and 0.20 V
meas tran colload_margin_mv find least_mv when v(col)=$fullscale rise=1 from=2400n
meas tran margin_250_mv find least_mv when v(col)=0.25 rise=1 from=2400n
meas tran margin_200_mv find least_mv when v(col)=0.20 rise=1 from=2400n
meas tran min_col_v find v(col) when least_mv=50 rise=1 from=2400n
meas tran load_current_ua find load_ua when v(col)=$fullscale rise=1 from=2400n
meas tran block_current_ua find block_ua when v(col)=$fullscale rise=1 from=2400n
echo "fullscale_col_v = $fullscale"
.endc
.end
