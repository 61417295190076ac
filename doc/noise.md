# Column read noise

The read noise is estimated from `.noise` of the column in its hold state, because ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench (`benches/noise.sp`) takes the output noise at the comparator's first stage, weights it by the CDS transfer of two dark crossings 214 counts (856 ns) apart and refers it to the floating diffusion. It adds the quantization of both counts and the ramp's own noise, which CDS does not cancel. A second `.noise` run with a summary point gives every device's contribution, and the bench prints the share of each block (`noise_*_pct`) and the eight largest sources in its `post.log`.

## Bias filters

Before the filters, more than half of the analog noise came from the reference diodes of the bias mirrors, which are fed by the testbench's references. In an array those bias lines are shared, so that noise would become row noise. Each bias gate of the column is therefore filtered in the column, below the CDS band (two crossings 856 ns apart pass noise down to about 186 kHz).

| Gate | Filter | Bypass | Sized by |
|---|---|---|---|
| amplifier load (pbias_amp_f, XMp) | rhigh of about 2 MOhm, 1 pF cap_cmim to vdda | hv PMOS across the resistor, closed while az_amp is high, with a half-width dummy | the bias diode settles the capacitor through the switch within each reset phase |
| column load sink (shift_f, XMsink) | rhigh of about 3 MOhm, 2 pF cap_cmim to vss | hv NMOS across the resistor, closed from reset until the first start, with a half-width dummy | the sink passes its gate's noise to col nearly 1:1, so the resistor's own noise sets R C^2; the reference must charge the capacitor before the first start |
| comparator first-stage sink (ibias_cmp_f, XMsink1) | 1 pF cap_cmim to vss, sampled | lv NMOS, closed while az_cmp is high, with a half-width dummy | the sampled level and its kT/C are frozen over the row and cancel in CDS |

The column load's filter resistor adds its own noise, which in the band falls as 1/(R C^2). At 2 MOhm and 2 pF it gave 5% of the read-noise variance at tt, so it is 3 MOhm. A 3 pF capacitor was tried first, but the 1.375 uA reference could not charge it with the sink's gate before the first start at ss_cold, and the gate then crept by 0.8 mV over the first rows. The load's filter is bypassed from reset until the logic's first start (`bias_bypass`), so it starts settled.

The amplifier's filter switch is closed whenever the amplifier is in reset, from reset until the first row and in every row's auto-zero. The amplifier's reset after a bright row kicks its load gate through XMp's overlap, and a filter that was bypassed only until the first start carried that kick into the next row, so that a half-scale row read 0.73 LSB higher after bright rows than after a dark row (history bench at tt). The comparator's gate is sampled rather than filtered: its own first stage swings between the rails, and a filtered gate kept a tail of that swing whose size depended on the signal, which bent the transfer by 0.7 LSB. A sampled gate holds the same charge at both crossings, where the first stage sits at its trip level (`doc/failures/bias-filters.md`).

The conversion and overexposure benches print each filtered gate's spread over the crossings of their rows (`gate_amp_drift_uv`, `gate_cmp_drift_uv`, `gate_load_drift_uv`), read two counts before each crossing. In the clean-clone CI run (`signoff run signoff/column.toml`, extracted core) the conversion bench gave 20, 6 and 29 uV at tt and at most 31, 7 and 55 uV over the four corners.

## Read noise before and after

Both columns come from `signoff sim signoff/column.toml noise --corner CORNER` on the extracted core. Before is the column as it stood before the bias filters and the flushed reset, run with the same command in a checkout of that design.

| Corner | Before (uV rms) | After (uV rms) | Analog part after | Row noise (ramp) after |
|---|---|---|---|---|
| tt | 195.4 | 131.9 | 116.8 | 17.0 |
| ss_cold | 184.2 | 126.3 | 110.5 | 15.0 |
| ss_hot | 219.6 | 149.7 | 135.9 | 17.5 |
| ff_hot | 211.3 | 142.7 | 128.4 | 19.5 |

## Shares at tt

Share of the analog noise variance at tt on the extracted core. The extracted core numbers its devices, so they are named here by their nets in the extracted netlist. Before was read from the same summary run added to the earlier noise deck.

| Source | Before | After |
|---|---|---|
| comparator reference diode (XMref) | 22.3% | frozen (sampled bias) |
| amplifier reference diode (XMref) | 16.9% | 0.9% |
| amplifier bias mirror (XMmirror) | 9.0% | 0.5% |
| amplifier PMOS bias diode (XMpbias) | 2.2% | 0.1% |
| column-load reference (XMbref) | 9.7% | under 0.1% |
| comparator input device (XMin1, two fingers) | 18.2% | 43.2% |
| comparator first-stage sink (XMsink1, two fingers) | 10.0% | 23.6% |
| amplifier input device (XMin, four fingers) | 3.2% | 7.6% |
| pixel source follower | 3.0% | 7.4% |
| column-load sink | 2.9% | 6.7% |
| column-load filter resistor | | 3.5% |
| amplifier filter resistor | | 0.9% |
| analog total | 185.7 uV | 117.0 uV |

The comparator's first stage is now two thirds of the analog noise. A lower read noise would come from more current or a larger input device in that stage.

The ramp is shared by the array, so its noise is common to a row. The noise bench prints it as `row_noise_uv` beside `read_noise_uv`, which still includes it.
