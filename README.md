# SG13G2 image-sensor column

This IP is one column of an image sensor on the IHP SG13G2 process. It contains a 4T pixel, a column load, a dual-gain capacitive-feedback amplifier and a 10-bit single-slope ADC. The ADC's 12-bit up/down counter counts down on the pixel's reset level and up on its signal level, so the code is already the correlated double sample: the comparator's offset and delay, the amplifier's offset and the kT/C noise of every reset switch cancel in it.

```
 photodiode ─pd─[pixel]─col─┬─[colload]
   rst, rd, tx, sel ─┘      └─[colamp]─out─ Ca ─┐
 (array) iramp ─[ramp]─ramp──────────── Cr ─────x─[comparator]─cmp─▶ column_logic ─▶ code
 column_logic ─▶ [levelshift] ─▶ az_amp, gain, bias_bypass;  az_cmp at vddl
 bias references ─▶ [biasfilter], colload's own filter
```

The amplifier samples the column line while the pixel sits at its reset level and amplifies the change by 4 (high gain) or 1 (low gain). Its output and the falling ramp meet at node x through two equal capacitors, so the 1.2 V comparator sees half of each swing. The ramp generator is the array's: one ramp drives the Cr of every column, so it is not part of the column cell, and the benches place one ramp beside the column. The photodiode, the references, the row driver and the 2 pF column line are the testbench's.

The column cell (`cells/column.spice`) is the unit that an array repeats: pixel, column load, core, bias filters, phase buffers and level shifters.

| Port | Direction | Meaning |
|---|---|---|
| vdda, vss | supply | analog supply, 3.0 to 3.6 V |
| vddl | supply | comparator supply, 1.08 to 1.32 V |
| vddd | supply | logic and phase buffers, at vddl's level |
| pd | analog | photodiode, the transfer gate's source |
| tx, rst, sel | row lines | transfer gate, reset gate and row select, at vdda levels |
| rd | row line | reset drain, pulled low at the start of each pixel reset (the logic's px_flush), otherwise at vdda |
| ibias_load, ibias_amp, ibias_cmp | bias | reference currents into the column load, the amplifier and the comparator (1.375, 1 and 1 uA) |
| az_amp_d, az_cmp_d, gain_d, bias_bypass_d | logic | phases from column_logic at vddl levels |
| ramp | analog | the array's ramp |
| cmp | logic | comparator output to column_logic |
| col | analog | the column line, for probing and the bench's line load |

## Design

The capacitors of the amplifier (Cin = 4 Cu, Cf = 1 Cu) and of the summing node (Ca = Cr = 2 Cu) are built from one unit, Cu, drawn as two 200 um2 cap_cmim in parallel (400 um2, about 600 fF). With the kit's 1%·um matching, Cin/Cf matches to 0.056% and Ca/Cr to 0.050%, 0.075% of gain sigma together. The amplifier runs at 16 uA, with its PMOS bias stack at 2 uA, so that it settles a full-scale step within 300 ns into these capacitors. Its output clamp (a sense device on out, a dead-zone sink and a shunt) holds out 0.8 to 1.0 V above its reset level in an over-exposed row. The comparator's auto-zero switch is a T switch whose middle node is held at a replica of x's trip level while the switch is off, because the single switch's leakage at ff_hot spread the column gain by 0.08%. The mismatch budget and its decomposition are in `doc/mismatch.md`.

The column load is a cascoded NMOS sink whose cascode gate sits a poly-resistor drop (rppd, about 290 kOhm at the 1.375 uA reference) above the sink's gate, so its headroom no longer depends on vdda. The pixel's transfer gate has no diffusion of its own on the photodiode side, because a pinned photodiode forms that side. A kit junction there held charge that followed the floating diffusion's level and gave 0.3% image lag.

Every bias gate of the column is filtered or sampled in the column, because the reference diodes gave more than half of the read noise and an array's shared bias lines would turn it into row noise. The column load's sink gate sits behind 3 MOhm of rhigh and 2 pF, the amplifier's load gate behind 2 MOhm and 1 pF, both below the CDS band (two dark crossings 856 ns apart pass noise down to about 186 kHz). A MOS switch across the load's resistor is closed from reset until the logic's first start (bias_bypass), so the filter starts settled when the first start comes at least 2.5 us after power-up, and the switch across the amplifier's resistor is closed whenever the amplifier is in reset, so that the kick that the amplifier's reset gives its load gate after a bright row never reaches the next row. The comparator's first-stage sink gate is sampled on 1 pF in every auto-zero and held over the row, because its own first stage swings between the rails and a filtered gate kept a signal-dependent tail of that swing. The noise budget and the shares of each source are in `doc/noise.md`.

The pixel's reset device has its drain on a row line of its own, rd. The logic's px_flush pulls rd low for the first 5 counts of the 35-count pixel reset while rst is on, so the floating diffusion is set to the line's low level whatever the previous row left, and then soft-resets from there to about 2.01 V at ss_cold. rst and its drain both at vdda had left the reset level dependent on the previous row's signal by up to 30 LSB (`doc/failures/soft-reset-memory.md`). The row benches drive rd as they drive rst and tx, through a level shifter, inverters on vrow and the RC of a 2048-pixel row line, with a kit NOR gate in front that inverts px_flush.

The logic lets the column line settle for 50 counts after the pixel reset before the ramp's 42-count fall in auto-zero. The comparator is released first and the ramp returns to its start 2 counts later, both with the amplifier still in reset, because the fall drags the amplifier's virtual ground and, through Cin, the column line, and the return steps them (doc/attempts/col-settle.md). The amplifier samples the line 53 counts after the return, and the reset ramp begins 10 counts later. The transfer takes 150 counts, the signal ramp 1088 and the code is out in 5, so a row takes 1499 counts (6.00 us) from the pixel reset to the end of valid, within the benches' 6 us row period, and 1574 counts when its gain range differs from the previous row's. The gain is latched at start, and a row whose range differs from the switches' present one begins with 75 counts in which the amplifier and the comparator stay in reset, because the gain switches' step drives the comparator's auto-zero loop, whose time constant is near 100 ns at ss_hot. Reset leaves the high range. The transfer takes x below its trip in every row, so the signal ramp counts from its start and stops only at a comparator low that follows a high, because a column whose reset crossing comes early can still hold the low of the transfer on the ramp's first count (`doc/failures/stale-comparator-low.md`). At start-up the row benches hold rst and tx high while the ramp's mirror charges, then reset with rd pulled low and transfer once, so the first row starts in the state that a dark row leaves, with the floating diffusion below its reset level at every corner.

## Layout

The core (amplifier, Ca, Cr and comparator) is drawn by `layout/core.tcl` in Magic as one stripe of 24.64 um by 404.9 um (9977 um2), which sets a column pitch of 24.64 um. The script is the drawing written down as tables: the place of every transistor and tie, the tracks of each channel, the vertical lines, and the capacitor plates with their trunks, lanes and links. The capacitor units lie in a common-centroid array of two columns inside a ring of dummies, Cin with Cf and Ca with Cr interleaved. The amplifier's input device and the comparator's input pair are matched groups with end dummies. Switching lines, bias nodes and signal nodes run in separate tracks with vss shields between them. The bias ports leave the stripe on lines of their own with vss lines between them, ibias_amp, pbias_amp and pbias_amp_f at the bottom edge and ibias_cmp and ibias_cmp_f at the top edge. Every port and the probed nets (out, x, xamp_g, xcmp_first) are labelled on metal in the top cell.

No joint of vss, vdda, vddl, x, g (xamp_g), out or col, or of a net on a capacitor plate, hangs on a single cut. The tracks of these nets are 0.64 um wide, so that two Via1 or Via2 cuts fit across them, and the plates' via stacks, the exits of x and g, the lane jumpers and the ties of the dummy frame to vss have two cuts in every via. The MIM contacts are the kit generator's own arrays, with a single contact on each 2 um corner dummy.

A vss shield on TopMetal2 covers the whole capacitor array (x from 2.5 to 22.14 um, y from 70.0 to 369.6 um), tied to the dummy frame by ten TopVia2 cuts at each end, so the top plates of g and x have only vss above them. An array may cross the stripe on TopMetal2 only over the amplifier (y below 68.0 um) and the comparator (y above 371.7 um), and only with lines that hold still during a row, because a 10 um line there couples 0.03 fF to g or 0.07 fF to x, about 0.1 LSB for a 1.2 V step between the two samples (`doc/failures/core-top-plates.md`). TopMetal1 and the layers below belong to the core, and the shield keeps 2.5 um from each side of the stripe, so that the shields of neighbouring columns lie 5 um apart (TM2.bR).

`make layout` writes `build/layout/core.gds`. `make layout-check` measures LU.b, the wide-metal spacing and the cuts of every joint with `layout/rules.py` (KLayout's Python, because Magic's Tcl has no region operations to grow the ties, filter spaces by width and run, or trace the nets), and fails on a single cut of a paired net. `make layout-view` draws `doc/core-layout.png`.

![Core layout](doc/core-layout.png)

`signoff run signoff/core.toml` checks the core alone: DRC with the kit's deck, LVS against `cells/core.spice`, extraction, and the stability bench on the extracted core. The column configuration `signoff/column.toml` simulates the same extracted core in every column bench, and the pixel, column load, ramp and level shifters as schematics.

## Logic flow

`make flow` takes `rtl/column_logic.sv` through the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`, platform ihp-sg13g2) with the project's own `flow/config.mk`, and prints the routed design's routing violations and its worst setup and hold slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. Every run empties `build/flow` first, and ORFS writes its results, logs and reports there. The command bench `flow` of `signoff/column.toml` runs it.

The logic is placed in a stripe of the column pitch, so that it lies under its own core. Its sides abut the neighbouring columns, so the pins are on its ends, and its power grid has no ring. Metal1 rails follow the rows, a VDD and a VSS strap on TopMetal1 run the stripe's length, and a VSS and VDD rail pair on TopMetal2 at each end reaches the die's sides, so that the rails of abutted stripes join.

The SDC, `flow/column_logic.sdc`, names no port but clk and cmp, so ports that the RTL gains are constrained without a change.

| Constraint | Value |
|---|---|
| Clock on clk | 4 ns |
| Input and output delay, every other port | 1.0 ns max, 0.2 ns min |
| Drive and load | sg13g2_buf_4, 10 fF |
| cmp to the synchronizer's first stage | 1.0 ns, without clock latency, no hold check |
| Derate | 0.95 early, 1.05 late |

These figures come from the flow bench of `signoff run signoff/column.toml` in the clean-clone CI run of the Results section, on the routed layout with parasitics extracted by the flow's OpenRCX. Setup slack counts the recovery of rst_n and the bound on cmp, and hold slack the removal of rst_n.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.554 ns | 0.884 ns |
| Worst hold slack | 0.117 ns | 0.121 ns |

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Cells, fill excluded | 442 (6349 um2) |
| Die | 24.64 by 399.42 um |
| Core | 22.56 by 396.9 um, 105 rows, 8954 um2 |
| Utilization | 70.9% |
| Wall time | 145 s, beside the other benches |

The setup slack at the slow corner is the logic's narrowest margin, on the path from the phase register's bit 3 (phase[3]) to the flip-flop of code[11], as the routed design's report `6_finish.rpt` gives it. Before the signal ramp's stop was changed (`doc/failures/stale-comparator-low.md`), the routed design's worst path ran from phase[3] to az_amp's flip-flop with 0.321 ns, and code[11] had 0.51 ns (OpenSTA on that design's routed database and parasitics at the slow library).

## Model and logic bench

`model/column_model.sv` is a real-number SystemVerilog model of the analog column. It takes the row's photodiode charge (a real, in coulombs) and the logic's phase outputs, and drives the comparator output into `rtl/column_logic.sv`, which runs as it is. It holds one equation a block.

| Block | Equation |
|---|---|
| pixel | dv_fd = -(q / c_fd) + dv_tx |
| follower and load | dv_col = a_sf dv_fd + b_sf dv_fd^2, with a_sf and b_sf of the range in use |
| amplifier | dv_out = min(-g_range dv_col, v_clamp) |
| summing node | dv_x = k_out dv_out + k_ramp dv_ramp + v_az |
| ramp | dv_ramp = -slope t + c_ramp t^2 from the ramp's start, t0 after the edge that releases it |
| comparator | cmp falls t_d after dv_x crosses 0 |
| dark offset | dark_offset counts added to the code |

The model counts clock edges and sets cmp at each rising edge from x at that edge's time less t_d, so the synchronizer sees the count that the transistor column's asynchronous edge gives it, in Icarus and in Verilator alike. It reads its parameters from the file that `+model_params=PATH` names and ends with `$fatal` on a missing file, a missing or unknown name, or a value that does not parse. Its read noise is a Gaussian at `noise_fd` (132 uV at the floating diffusion, the noise bench's figure at tt) seeded by `+model_seed=N`, and it is zero in the agreement, code-density and logic runs.

`scripts/model_fit.tcl` fits the parameters at the bench's corner from block runs of its own, which include the kit header and netlist that signoff gives a command bench (the core extracted, the other blocks schematic). Eight pixels with their column loads and lines give c_fd, dv_tx, and a_sf and b_sf of each range over that range's own charges. Two runs of the column cell with its pixel off and its line driven give the amplifier's gains and clamp, k_out and k_ramp from the levels at the crossings, v_az from the release, the ramp's slope, curvature and start delay at the core's own ramp port, and the dark offset. A short comparator run gives t_d at the ramp's slope. The fit never reads another bench's results and never sees the codes that the model is compared with. The ramp is fitted up to 200 counts before a crossing, because the comparator's input loads x more as x nears its trip and slows the ramp through Cr for about 150 counts before each crossing. k_out is taken from the crossing levels rather than from x itself, because the comparator's input capacitance changes with x.

| Bench | Runs | Prints |
|---|---|---|
| `model` | the fit, the model with the RTL in Icarus at the five levels of `benches/linearity.sp`, and that deck on transistors at the same corner | error_lsb (largest difference between the model's crossing codes and the transistors' interpolated codes), both integer code lists, both reset counts, the fitted ramp slope beside the linearity run's |
| `model_gain` | the fit and the model alone in both ranges | model_gain_ratio, model_full_scale_mv, model_conversion_gain_uv |
| `model_dnl` | the fit and a code-density run of the model with the RTL, compiled by Verilator: a linear charge ramp over the high-gain range, 256 hits per code over 1024 codes (262,144 conversions) | dnl_lsb, inl_lsb, missing_codes, cpu_s |

The code-density run leaves out the two end codes, which collect the ramp's overflow, as the course notes "Data Converter Performance Characterization" do (section "Linearity Measurements (testing)"). DNL is taken over codes 1 to 1022 against their mean, and INL is its running sum.

The model's own rows hold its gain ratio within 4.00 ± 2% and its high-gain full scale on the column line within 100 to 150 mV. The transistor column's full scale spans 111.8 to 135.9 mV over the four corners, so the row leaves about 12 mV beyond each end of that span. The planted circuit fault `model_ramp_sink_doubled` draws the ramp's output sink at twice its width in `cells/ramp.spice`, a schematic block, which doubles the slope and moves the model's full scale to about 251 mV at tt.

`tests/logic/column_logic_tb.sv` is the self-checking bench of the logic around the model (`make logic`, the command bench `logic`). It compares each phase output (px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass) on every clock with a row sequence of its own, written from the row timing, so that an extra, a missing or a moved pulse fails. It converts rows of known charge in both ranges and checks each code within one count of the model's prediction, and it runs dark rows, a row at five times full scale (over), a reset crossing pushed out of its window by the model's v_az (under), a dark row whose comparator is still low from the transfer when the signal ramp starts, a reset in each phase of a row, back-to-back starts, a start during a row and a change of range in both directions. It samples code and the flags away from the edge that loads them, and ends with `$fatal` when a row does not complete within a bounded number of clocks. It prints `failures` and `reset_unknowns`, the unknown outputs after a reset. `make logic-slips` applies each patch in `tests/logic/slips/` to a copy of the RTL and requires the bench to fail, and `make logic-gates` runs the bench on the flow's routed netlist at zero delay with the kit's cell models. The planted logic fault `logic_counts_up_in_reset_ramp` makes the counter count up in the reset ramp.

| Run | Result |
|---|---|
| `make logic` | 0 failures, 0 reset unknowns, 59 rows |
| `make logic-slips`: px_tx pulse at count 3 of the settling phase | fails, 92 failures |
| `make logic-slips`: az_cmp low for one count in the gain-settling phase | fails, 8 failures |
| `make logic-slips`: gain switched at count 73 of the gain-settling phase | fails, 622 failures |
| `make logic-slips`: sequencer stuck in the settling phase | fails, ends in `$fatal` |
| `make flow`, then `make logic-gates` (routed netlist, zero delay) | 0 failures, 0 reset unknowns |

## Results

Every figure in the table comes from `signoff run signoff/column.toml` inside `bash .ci/run` on a fresh clone, where the core (amplifier, Ca, Cr, comparator) is simulated from its extracted layout and the pixel, column load, bias filters, ramp and level shifters from their schematics. The logic runs in Icarus through d_cosim. The typical corner is tt, 3.3 V, 1.2 V, 27 C, and the range is over tt, ss_cold (3.0 V, 1.08 V, -20 C), ss_hot (3.0 V, 1.08 V, 85 C) and ff_hot (3.6 V, 1.32 V, 85 C). The mismatch rows run 30 fixed-seed samples at tt in CI, and their values at the other corners come from `signoff sim signoff/column.toml fpn --corner CORNER --samples 30` (table of `doc/mismatch.md`).

| Figure | Bench | Typical | Range over the four corners | Limit |
|---|---|---|---|---|
| Conversion error, dark and mid-scale | conversion | 0.22% | 0.22 to 0.40% | 3% at tt, 15% |
| Dark code, high gain | conversion | 0 | 0 to 0 | |
| Mid-scale code (0.5 of full scale) | conversion | 520 | 510 to 524 | |
| Reset crossing in its 64-count window | conversion | 32.2 counts | 25.9 to 32.9 | 32 ± 8 |
| Reset crossing, low-gain row after a high-gain row | gain_ratio | 32.0 counts | 25.6 to 32.7 | 32 ± 8 |
| Reset crossing, high-gain row after a low-gain row | gain_ratio | 32.3 counts | 26.1 to 32.9 | 32 ± 8 |
| Column line movement after the amplifier samples it | conversion | 0.03 LSB | 0.009 to 0.07 | 0.25 LSB |
| Dark row's column line change between its two crossings | conversion | 0.055 LSB | 0.049 to 0.161 | 0.25 LSB |
| Ramp slope | conversion | 479 uV/count | 437 to 531 | |
| High-gain full scale on the column line | conversion | 122.7 mV | 111.8 to 135.9 | |
| Column power, ramp and counter excluded | conversion | 99.4 uW | 84.6 to 114.4 | 150 uW at tt |
| Spread of the filtered bias gates over the crossings (amplifier, comparator, load) | conversion | 20, 6, 29 uV | up to 31, 7, 55 uV | |
| Full-scale row without over | full_scale | code 1039, no over | | no over at tt |
| End-point linearity, five levels | linearity | 0.10 LSB | 0.06 to 0.21 | 3 LSB at tt, 8 LSB |
| Gain ratio | gain_ratio | 4.003 | 4.001 to 4.008 | 4.00 ± 2% |
| Offset sigma, 30 samples | fpn | 0.027 LSB | | 0.5 LSB |
| Gain sigma over mean, 30 samples | fpn | 0.088% | | 0.15% |
| Read noise at the floating diffusion | noise | 132 uV rms | 126 to 150 | 450 uV rms |
| Row noise, the shared ramp's share of the read noise | noise | 17 uV rms | 15 to 19 | |
| Amplifier phase margin, high and low gain | stability | 96.9, 91.5 deg | 91.3 to 97.3 | 60 deg |
| Comparator phase margin in auto-zero | stability | 93.8 deg | 89.0 to 94.6 | 60 deg |
| Comparator delay at the ramp's slope | comparator | 26.0 ns | 26.0 to 28.7 | 30 ns |
| Amplifier closed-loop gain, high and low | colamp | 3.983, 0.996 | 3.977 to 3.984 | ± 1% |
| Amplifier settling to 0.25 LSB | colamp | 194 ns | 194 to 278 | 300 ns |
| Column-load margin at the low-gain full scale | colload | 165 mV | 122 to 171 | 50 mV |
| Floating diffusion after reset | pixel | 2.37 V | 2.01 to 2.74 | |
| Floating-diffusion shift in a dark transfer | pixel | 0.010 LSB | 0.0001 to 0.025 | 0.25 LSB |
| Floating diffusion above the pinning voltage after 5 times full scale | pixel | 631 mV | 328 to 940 | 100 mV |
| Select device's drop at the reset level and at 85% of full scale | pixel | 5.95, 5.37 mV | 4.3 to 8.1 | |
| x margin to its rails in a row at 5 times full scale | overexposure | 316 mV | 291 to 344 | 0 mV |
| Clamp swing-back in that row | overexposure | 3.5% | 2.6 to 4.3 | 5% |
| Dark row after that row against the dark row before | overexposure | 0.50 LSB | 0.47 to 0.60 | 1 LSB |
| Photodiode's well above its pinning voltage over that run | overexposure | 0 uV | 0 to 0 | 1 uV |
| First two dark rows after start-up | overexposure | 0.023 LSB | 0.015 to 0.083 | 1 LSB |
| Half-scale code after three low-gain rows at 90% against after a dark row | history | 0.30 LSB | 0.088 to 0.47 | 1 LSB |
| Column line's reset level in those two rows | history | 15.8 mV | 12.2 to 21.1 | 5 mV, unmet, pending |
| Gain ratio from the codes of equal charge | history | 3.995 | 3.995 to 4.007 | 4.00 ± 2% |
| Model against the transistor codes at five levels | model | 0.14 LSB | 0.14 to 0.74 | 2 LSB |
| Fitted ramp slope against the linearity run's | model | 479.7, 479.4 uV/count | 437.0 to 531.6 | |
| Model's gain ratio | model_gain | 4.0005 | 3.9997 to 4.0009 | 4.00 ± 2% |
| Model's high-gain full scale on the column line | model_gain | 123.1 mV | 112.2 to 136.5 | 100 to 150 mV |
| Model's conversion gain at the floating diffusion | model_gain | 5.00 uV/e- | 4.63 to 5.41 | |
| DNL of the model's code-density run | model_dnl | 0.0039 LSB | 0.0039 | 0.3 LSB, stretch |
| INL of that run, missing codes | model_dnl | 0.17 LSB, 0 | 0.13 to 0.37, 0 | |
| Logic bench failures, unknown outputs after reset | logic | 0, 0 | | 0, 0 |
| Core area | layout | 24.64 by 404.9 um, 9977 um2 | | |

The core's own configuration, `signoff run signoff/core.toml`, ends in SIGNOFF PASS with phase margins of 96.1 to 97.3 deg (high gain), 91.3 to 91.7 deg (low gain) and 89.0 to 94.6 deg (comparator auto-zero) on the extracted core with the via arrays and the TopMetal2 shield. The column configuration ends in SIGNOFF OPEN: the one row that fails, history_col_reset, is on `signoff/pending`, and so are its attempts. Its three planted faults (the column load's gates swapped, the ramp's sink doubled and the counter counting up in the reset ramp) each fail their row.

The column line's reset level after bright rows (history_col_reset) is the one row that is not met. The flushed reset sets the floating diffusion to the same level after bright and dark rows, but after a bright row the line starts its reset about 0.45 V low, and while the follower pulls it back up, its gate lifts the floating diffusion, during the recharge and after rst falls. The codes of the two rows still agree within 0.48 LSB at every corner, against 30 LSB before the flushed reset, so the conversion gain no longer follows the image. Eight attempts are recorded in `doc/attempts/history-col-reset.md`, and the row stays on the pending list at its best figure.

Column power is taken from vdda, with the three bench references, and from vddl. The kit buffers on vddd that drive the phases are left out. The read noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in a transient. The column's noise is taken in the hold state and weighted by the CDS transfer over the 214 counts between the two crossings. To that are added the quantization of both counts and the ramp's own noise, which CDS does not cancel because the ramp is reset between its two ramps. The ramp is shared by the array, so its share is row noise, which the bench prints beside the read noise that still includes it. The read noise fell from 184 to 220 uV to 126 to 150 uV with the bias filters, and `doc/noise.md` gives the share of each source before and after. At ss_hot the noise deck's hold state leaves the amplifier's output 14 mV from its reset-state level, which the bench prints (`out_shift_mv`).

The full-scale bench converts 100% of the nominal full scale (125 mV on col) at tt to code 1039, because the extracted ramp runs 1.6% slow. The ramp slope follows the cap_cmim corner, and the array trims its shared ramp.

The whole of `bash .ci/run` in a fresh clone, with `make row`, every bench at the four corners, the 30-sample mismatch run at tt, the model's three benches, the logic flow and both configurations, took 34 min 52 s on 8 cores with nothing else running (242 CPU-minutes). The history and over-exposure benches, whose decks hold the step control's charge tolerance at 0.1 fC, take about 11 and 6 CPU-minutes a corner, start after the benches of the locked rows and end the run. The three model benches take about 3.3, 1 and 1.6 CPU-minutes a corner (`model`, `model_gain`, `model_dnl`, measured with `signoff sim` at tt), most of `model`'s time being its transistor linearity run. Before the model, the same run took 13 to 17 minutes with nothing else running.

### Mismatch

The fpn bench was split by what draws mismatch (`make mismatch-case`) on the core's schematic, block by block at ff_hot and into capacitors and transistors at tt, and the results are in `doc/mismatch.md`. On the cells before the flushed reset and the bias filters the transistors gave 0.021% (tt) and 0.030% (ff_hot) and the capacitors 0.078% (tt). On the design before the T switch, the capacitors gave 0.074% of gain sigma at ff_hot and the transistors 0.051%, and the largest transistor term was the comparator's auto-zero switch leaking into x (0.079% alone). On the extracted core and the final cells the 30-sample gain sigma is 0.088 to 0.098% and the offset sigma 0.027 to 0.059 LSB over the four corners. `make mismatch` runs 300 samples at ss_cold, the corner with the highest 30-sample gain sigma on the schematic, and writes `doc/mismatch-300.txt`. Its first run on the present cells lost sample 51, whose early reset crossing left the comparator low from the transfer at the signal ramp's start (`doc/failures/stale-comparator-low.md`). On the fixed logic (`make mismatch MISMATCH_JOBS=6`) it gives a gain sigma over mean of 0.085% (95% interval 0.078 to 0.092%) and an offset sigma of 0.062 LSB (0.057 to 0.067 LSB), with no failed run and no sample outside 2 LSB of offset or 1% of gain; it was taken with the bench photodiode's earlier 1 ns refill and was not run again. The decomposition was run on the design before the flushed reset and the bias filters and not again. The array yield from these records is in the datasheet (`make yield`).

### Range crossings

Each block's bench was run once outside CI on the final cells at the crossings that the four signed-off corners leave out, by `make crossings` (`scripts/crossings.tcl`, which adds four corners to a copy of the column configuration). The core is extracted. The corners are ss_cold, ff at 3.0 V and 85 C, ff at 3.6 V and -20 C, ss transistors with bcs resistors and capacitors at 3.0 V and 85 C, and ff transistors with wcs passives at 3.6 V and 85 C.

| Bench | Figure | ss_cold | ff_hot_3v0 | ff_cold_3v6 | ss_hot_passives_bcs | ff_hot_passives_wcs |
|---|---|---|---|---|---|---|
| pixel | dark_shift_lsb | 5.5742e-05 | 0.021889 | 0.0020101 | 0.0235 | 0.022972 |
| pixel | charge_error_pct | 0 | 0.01116 | 0.008101 | 0.008901 | 0.0094232 |
| colload | colload_margin_mv | 170.98 | 114.72 | 178.25 | 81.371 | 184.76 |
| colamp | gain_high | 3.9843 | 3.9773 | 3.9832 | 3.9789 | 3.9779 |
| colamp | gain_low | 0.99608 | 0.99433 | 0.99582 | 0.99472 | 0.99447 |
| colamp | settle_ns | 223.35 | 282.42 | 199.21 | 258.9 | 282.45 |
| comparator | delay_ns | 28.092 | 26.447 | 24.722 | 28.72 | 27.65 |
| ramp | slope_uv_per_count | 443.98 | 541.3 | 541.96 | 540.99 | 444.71 |
| ramp | ramp_inl_uv | 6.6404 | 11.636 | 14.884 | 9.6021 | 9.242 |
| ramp | reset_ns | 14.069 | 8.657 | 5.283 | 13.048 | 7.088 |
| levelshift | delay_rise_ns | 0.977 | 0.72295 | 0.43921 | 1.1267 | 0.53666 |
| levelshift | delay_fall_ns | 1.0734 | 0.75926 | 0.45349 | 1.2225 | 0.55425 |
| levelshift | ls_static_na | 0.0026494 | 3.6925 | 0.068021 | 0.063975 | 4.4525 |
| stability | pm_high_deg | 97.293 | 96.208 | 97.364 | 96.141 | 96.585 |
| stability | pm_low_deg | 91.652 | 91.42 | 91.388 | 91.502 | 91.549 |
| stability | pm_cmp_az_deg | 88.958 | 94.472 | 94.314 | 90.778 | 94.748 |

Every row holds at these crossings. The amplifier settles in 199 to 282 ns on the extracted core, with its slowest figures at the two fast and hot crossings. At ff with 3.6 V and -20 C, the column load keeps 178 mV of margin, and with bcs passives against ss transistors at 85 C 81 mV, its lowest (rppd's resistance is then lowest and the sink's saturation voltage highest). The ramp slope follows cap_cmim by ±10%.

## Usage

The design needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5 with g++, Magic, Netgen, KLayout with its Python module, Tcl with tcllib, GNU make, and `signoff`, the project's sign-off command. The logic flow needs the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD, Yosys, GNU time and PyYAML. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To convert a dark and a mid-scale high-gain row at typical and print their codes:

```
make row
```

It builds the logic's simulation and the core's layout first, because the conversion bench simulates the extracted core, and takes about a minute. The codes are `code_dark` and `code_mid` in its last lines.

To run every test, as CI does:

```
make test
```

`make test` builds the logic's simulation, the Verilated code-density run and the core's layout from source, runs the Tcl tests of the measurements, the fit, code density, yield, plots and the flow's report parsing, the logic bench around the model and the layout rule checks with their tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. `bash .ci/run` installs the Debian packages that this needs, runs `make row` and then `make test`. Longer runs are make targets whose results are recorded here: `make mismatch` (300 fpn samples), `make mismatch-case` (one case of the mismatch split), `make crossings`, `make logic-slips` and `make logic-gates` (after `make flow`). `make yield` computes the array yield from the committed mismatch records, and `make plots` draws the datasheet's curves from the run folders that `signoff run signoff/column.toml` leaves (it installs Debian's gnuplot-nox where it is missing).

The datasheet is `doc/datasheet.md`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (the bias filters in `biasfilter.spice`), with the core and column tops |
| `layout/` | the core's Magic script, the LU.b, wide-metal and paired-cut checks, and the layout view |
| `rtl/column_logic.sv` | conversion control, synchronizer and 12-bit up/down counter |
| `model/` | the real-number model, its Icarus top and the Verilator top and main of the code-density run |
| `flow/` | the logic's ORFS configuration, SDC, power grid and flow script |
| `benches/` | ngspice decks, the photodiode model, the row driver and the references |
| `scripts/` | Tcl measurement of row codes, INL, CDS and ramp noise, the model's fit and benches, code density, yield, the datasheet's plots, the mismatch split and report, and the range crossings |
| `tests/` | tcltest tests of the measurements, the fit, code density, yield and plots, the layout rule tests with their text cases, the logic bench with its slips, and the planted faults |
| `signoff/` | configurations, the specification's locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review's table, the mismatch and noise records, the notes on design failures and the attempts on rows that missed |
