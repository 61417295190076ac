# Image-sensor column datasheet

The column reads one 4T pixel per row and gives you a 10-bit code that is already the correlated double sample of that pixel. The pixel's column line drives a capacitive-feedback amplifier with a gain of 4 (high gain) or 1 (low gain), whose output and the array's falling ramp meet at a comparator through two equal capacitors. The logic's 12-bit up/down counter counts down while the ramp crosses the pixel's reset level and up while it crosses the signal level, so the comparator's offset and delay, the amplifier's offset and the kT/C noise of every reset switch cancel in the code. The column is built on the IHP SG13G2 PDK and repeats 2048 times in an array at a pitch of 24.64 um.

```
 photodiode ─pd─[pixel]─col─┬─[column load]
   rst, rd, tx, sel ─┘      └─[amplifier x4 / x1]─out─ Ca ─┐
 (array) ramp ──────────────────────────────────── Cr ─────x─[comparator]─cmp─▶ column_logic ─▶ code, valid, over, under
 column_logic ─▶ [level shifters] ─▶ az_amp, gain, bias_bypass;  az_cmp at vddl
 bias references ─▶ [bias filters]
```

## Operation

You start a row by asserting start while the logic is idle, and choose its range with gain_hi, which the logic latches at start. A start during a row is ignored. The logic resets the pixel, auto-zeroes the amplifier and the comparator, counts down over the 64-count reset ramp, transfers the photodiode's charge and counts up over the 1088-count signal ramp. The code is held from the end of the signal ramp until the next one, and valid is asserted for the 5 counts after it. A dark pixel reads close to code 0 and the range's full scale reads code 1024. The code is a 12-bit two's-complement number, so a dark pixel can read a small negative code (0xFFF is -1).

After power-up, give the first start at least 2.5 us after vdda, vddl and the bias references are up, because bias_bypass lets the references charge the column load's filter only until the first start. An earlier first start fails: its first rows convert far from their settled codes while the filter settles.

over is asserted when the comparator has not flipped by the end of the signal ramp, which is a pixel beyond full scale. under is asserted when the reset ramp found the comparator already flipped or never flipped, so that the reset count, and with it the code, cannot be trusted. For the nominal column the reset crossing lies between counts 26 and 33 of the reset ramp at every corner, and mismatch spreads it by a sigma of about 4 counts (see Column FPN and yield).

A row whose range differs from the previous row's takes 75 counts longer, because the gain switches' step must settle in the comparator's auto-zero loop before the pixel reset. Reset leaves the high range.

The ramp is the array's. One generator drives the Cr of every column, so its slope sets the full scale of the whole array, and its noise is common to a row. The benches place one ramp beside the column.

## Ports

The column cell (`cells/column.spice`) contains the pixel, the column load, the core (amplifier, Ca, Cr and comparator), the bias filters, the phase buffers and the level shifters.

| Port | Direction | Description |
|---|---|---|
| vdda, vss | supply | analog supply, 3.0 to 3.6 V, and ground |
| vddl | supply | comparator supply, 1.08 to 1.32 V |
| vddd | supply | logic and phase buffers, at vddl's level |
| pd | analog | photodiode, on the transfer gate's source |
| tx, rst, sel | row lines | transfer gate, reset gate and row select, at vdda levels |
| rd | row line | reset drain, pulled low for the first 5 counts of each pixel reset (px_flush), otherwise at vdda |
| ibias_load, ibias_amp, ibias_cmp | bias | reference currents of 1.375, 1 and 1 uA into the column load, the amplifier and the comparator |
| az_amp_d, az_cmp_d, gain_d, bias_bypass_d | input | phases from column_logic at vddl levels |
| ramp | analog | the array's ramp |
| cmp | output | comparator output to column_logic |
| col | analog | the column line, for probing and the line load |

The logic (`rtl/column_logic.sv`) runs from a 250 MHz clock.

| Port | Direction | Description |
|---|---|---|
| clk | input | counter clock, 4 ns |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a row |
| gain_hi | input | range of the row, 1 for high gain, latched at start |
| cmp | input | comparator output, synchronized in two stages |
| px_rst, px_flush, px_tx | output | pixel reset, reset-drain flush and transfer, to the row driver |
| az_amp, az_cmp, ramp_rst | output | amplifier and comparator auto-zero, ramp reset |
| gain, bias_bypass | output | range switches, bias-filter bypass from reset until the first start |
| code[11:0] | output | the row's code in two's complement, held until the end of the next signal ramp |
| valid | output | asserted for 5 counts once the code is out |
| over, under | output | signal ramp without a crossing, reset crossing outside its ramp |

## Row timing

A row takes 1499 counts (6.00 us at 250 MHz) from the pixel reset to the end of valid, and 1574 counts (6.30 us) when its range differs from the previous row's.

| Phase | Counts | What happens |
|---|---|---|
| Gain settle | 75 | only on a change of range; the amplifier and the comparator stay in reset |
| Pixel reset | 35 | rst is on, and rd is pulled low for the first 5 counts |
| Settle | 50 | the column line settles with the amplifier and the comparator in reset |
| Ramp fall | 42 | the ramp falls while the comparator is in auto-zero |
| Release | 65 | the comparator is released at count 0, the ramp returns at count 2 and the amplifier samples the line at count 55 |
| Reset ramp | 64 | the counter counts down until the comparator flips |
| Transfer | 150 | tx is on from count 10 for 50 counts |
| Signal ramp | 1088 | the counter counts up until the comparator flips, and the code is latched at its end |
| Out | 5 | valid is asserted |

## Electrical characteristics

The corners are tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -20 C), ss_hot (3.0 V, 1.08 V, 85 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the PDK's worst-case resistors and capacitors at the slow corners and best-case ones at ff_hot. Minimum and maximum are taken over the four corners, and typical is tt. Figures are in the high-gain range unless stated.

The Source column says what was simulated. Extracted means the core from its extracted layout with every other block as a schematic, which is how every column bench runs. The Run column names the command:

- CI: `signoff run signoff/column.toml` in the clean-clone CI run of the README's Results section.
- sim BENCH: `signoff sim signoff/column.toml BENCH --corner CORNER`, once at each corner, on the cells of that CI run.
- CI core: `signoff run signoff/core.toml` in the same CI run, on the extracted core alone.
- fpn 30: the 30-sample mismatch records of the section below, which also gives the 300-sample run at ss_cold.

| Parameter | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|
| Floating-diffusion capacitance C_FD | 29.6 | 32.1 | 34.6 | fF | schematic | sim pixel |
| Conversion gain at the floating diffusion, q/C_FD | 4.63 | 4.99 | 5.41 | uV/e- | schematic | sim pixel |
| Electrons per LSB, high gain | 28.1 | 28.4 | 28.9 | e- | extracted | sim linearity |
| Electrons per LSB, low gain | 113.1 | 114.0 | 115.8 | e- | extracted | sim gain_ratio |
| Full well, high gain (code 1024) | 28.8 | 29.1 | 29.6 | ke- | extracted | sim linearity |
| Full well, low gain (code 1024) | 115.8 | 116.7 | 118.6 | ke- | extracted | sim gain_ratio |
| Full scale on the column line, high gain | 111.8 | 122.7 | 135.9 | mV | extracted | CI |
| Ramp slope | 437 | 479 | 531 | uV/count | extracted | CI |
| Gain ratio, low to high | 4.001 | 4.003 | 4.008 | | extracted | CI |
| Model gain ratio | 3.9997 | 4.0005 | 4.0009 | | model | CI |
| Model full scale on the column line, high gain | 112.2 | 123.1 | 136.5 | mV | model | CI |
| Read noise at the floating diffusion (.noise estimate) | 126 | 132 | 150 | uV rms | extracted | CI |
| Read noise | 26.4 | 26.4 | 32.3 | e- rms | extracted | CI, sim pixel |
| Row noise, the shared ramp's share of the read noise | 3.2 | 3.4 | 3.8 | e- rms | extracted | CI, sim pixel |
| Dynamic range, high gain | 59.1 | 60.8 | 61.0 | dB | extracted | from the rows above |
| Dynamic range, low-gain full well over high-gain read noise | 71.2 | 72.9 | 73.1 | dB | extracted | from the rows above |
| End-point INL at five levels | 0.06 | 0.10 | 0.21 | LSB | extracted | CI |
| Model against transistors at five levels | 0.14 | 0.14 | 0.74 | LSB | model, extracted | CI |
| DNL, code-density test, 256 hits per code | 0.0039 | 0.0039 | 0.0039 | LSB | model | CI |
| INL, code-density test | 0.13 | 0.17 | 0.37 | LSB | model | CI |
| Missing codes, code-density test | 0 | 0 | 0 | | model | CI |
| Dark code | 0 | 0 | 0 | | extracted | CI |
| Reset crossing in its 64-count ramp | 25.9 | 32.2 | 32.9 | counts | extracted | CI |
| Offset sigma, 30 samples | 0.027 | 0.027 | 0.059 | LSB | extracted | fpn 30 |
| Gain sigma over mean, 30 samples | 0.088 | 0.088 | 0.098 | % | extracted | fpn 30 |
| Comparator delay at the ramp's slope | 26.0 | 26.0 | 28.7 | ns | extracted | CI |
| Amplifier settling to 0.25 LSB | 194 | 194 | 278 | ns | extracted | CI |
| Amplifier phase margin, high gain | 96.1 | 96.9 | 97.3 | deg | extracted | CI, CI core |
| Amplifier phase margin, low gain | 91.3 | 91.5 | 91.7 | deg | extracted | CI, CI core |
| Comparator phase margin in auto-zero | 89.0 | 93.8 | 94.6 | deg | extracted | CI |
| Dark row after a row at 5 times full scale | 0.47 | 0.50 | 0.60 | LSB | extracted | CI |
| Half-scale code after three bright low-gain rows | 0.088 | 0.30 | 0.47 | LSB | extracted | CI |
| Column line's reset level after those rows (unmet, limit 5 mV) | 12.2 | 15.8 | 21.1 | mV | extracted | CI |
| Column power, ramp and counter excluded | 84.6 | 99.4 | 114.4 | uW | extracted | CI |
| Core area | | 9977 | | um2 | layout | `make layout` |

The read noise is an estimate from `.noise` in the hold state, weighted by the CDS transfer of two dark crossings, with the quantization of both counts and the ramp's own noise added. ngspice has no periodic noise analysis and its devices are silent in a transient. The read noise in electrons divides each corner's noise at the floating diffusion by that corner's conversion gain, and the noise in the low-gain range was not estimated. The column line's reset level after bright rows is the one row of the specification that is not met. Its effect on the code is the row above it, and the record of its attempts is in the design's failure notes.

## Conversion gain and full scale at each corner

The cap_cmim corner moves C_FD and the ramp's capacitor together, so the full scale on the column line follows the ramp by ±10% while the electrons per LSB move by less than 2%. Each figure comes from one run at that corner. The conversion gain is q/C_FD with C_FD from the pixel bench. The electrons per LSB of the high gain take the line through the linearity bench's rows at 5% and 85% of full scale, and those of the low gain take the gain_ratio bench's low-gain row at 90% of its range over its code. The full well is 1024 codes. The column line at code 1024 is the column step that reads code 1024 with the amplifier's real gain, 0.3 to 0.5% above the full scale of the electrical characteristics, which is 1024 ramp counts over a gain of exactly 4. The read noise comes from the noise record's table of `signoff sim signoff/column.toml noise --corner CORNER`.

| Corner | C_FD (fF) | uV/e- | e-/LSB high | Full well high (ke-) | e-/LSB low | Full well low (ke-) | Column line at code 1024 (mV) | Read noise (uV, e-) | Row noise (e-) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32.07 | 4.996 | 28.40 | 29.08 | 113.97 | 116.70 | 123.1 | 131.9, 26.4 | 3.40 |
| ss_cold | 34.55 | 4.637 | 28.12 | 28.79 | 113.12 | 115.84 | 112.1 | 126.3, 27.2 | 3.24 |
| ss_hot | 34.60 | 4.630 | 28.43 | 29.12 | 114.38 | 117.13 | 112.1 | 149.7, 32.3 | 3.78 |
| ff_hot | 29.62 | 5.409 | 28.93 | 29.62 | 115.83 | 118.61 | 136.5 | 142.7, 26.4 | 3.61 |

The runs are `signoff sim signoff/column.toml BENCH --corner CORNER --out build/plots/BENCH-CORNER` for pixel, linearity and gain_ratio, on the cells and layout of the CI run. `tclsh scripts/plots.tcl` prints the electrons per LSB and the column line's full scale of each run that you give it. The nominal full-scale charge of the benches, 4.727 fC (29.5 ke-), reads code 1039 at tt. The model's full scale (model_gain bench of the CI run) is 123.1 mV at tt, 112.2 mV at ss_cold, 112.3 mV at ss_hot and 136.5 mV at ff_hot, within 0.6 mV of the column line at code 1024 in the table.

## Floating-diffusion capacitor

Most of C_FD is a 4 um by 4 um cap_cmim (16 um2, about 24.6 fF at tt) from the floating diffusion to vss, and the rest is the source follower's gate and the junctions and overlaps of the transfer and reset devices. The MIM layers are opaque, so the capacitor must be placed over the pixel's transistors or its routing and never over the photodiode. With the PDK's 0.6 um Metal5 enclosure of MIM (rule MIM.c), its bottom plate takes 5.2 um by 5.2 um (27 um2) of the pixel. The pixel has no drawn layout yet, so its area and fill factor are the array's to set.

## Logic

The logic goes through the PDK's stock OpenROAD flow in a stripe of the column's pitch (`make flow`). These figures come from the flow bench of the CI run, on the routed layout with the flow's extracted parasitics, a 4 ns clock and a 5% derate.

| Figure | Value |
|---|---|
| Cells, fill excluded | 442 |
| Cell area | 6349 um2 |
| Die | 24.64 by 399.42 um |
| Utilization | 70.9% |
| Routing violations | 0 |
| Worst setup slack, slow (1.08 V, 125 C) | 0.554 ns, from phase[3] to code[11]'s flip-flop |
| Worst setup slack, fast (1.32 V, -40 C) | 0.884 ns, cmp into the synchronizer's first stage |
| Worst hold slack, slow | 0.117 ns |
| Worst hold slack, fast | 0.121 ns |

The column load, the bias filters, the level shifters and the phase buffers have no drawn layout, so the column's total area is not given. The core and the logic each take a stripe of 24.64 um, 404.9 um and 399.42 um long.

## Column FPN and yield

A column's fixed pattern is its offset and its gain about the array's mean. The mismatch runs convert a dark and a half-scale high-gain row for each sample, with the pixel and the shared ramp nominal. You get the array yield with:

```
make yield
```

which runs `scripts/yield.tcl` on the committed records: the 30-sample runs of each corner (`doc/mismatch-30.txt`, as the mismatch record's Results table gives them) and the 300-sample report of `make mismatch` at ss_cold (`doc/mismatch-300.txt`, `signoff sim signoff/column.toml fpn --corner ss_cold --samples 300`). All of them simulate the extracted core with the other blocks as schematics. Each sigma has its 95% chi-square interval on n - 1 degrees of freedom, from sigma·sqrt((n-1)/chi2(0.975)) to sigma·sqrt((n-1)/chi2(0.025)). A column passes when its offset lies within 2 LSB and its gain within 1% of the array's mean. The yield takes offset and gain as normal and independent, and 2048 columns fix the array's mean to 1/45 of a sigma, so it is taken as exact. 1 - P is the share of arrays with at least one failing column, 1 - P_col^2048, at the sigmas and at both upper bounds.

| Corner | Samples | Offset sigma (95%), LSB | Gain sigma over mean (95%), % | 1 - P | 1 - P at the upper bounds |
|---|---|---|---|---|---|
| tt | 30 | 0.027 (0.022 to 0.036) | 0.088 (0.070 to 0.118) | 1.3e-26 | 5.8e-14 |
| ss_cold | 30 | 0.046 (0.037 to 0.062) | 0.094 (0.075 to 0.126) | 4.1e-23 | 5.1e-12 |
| ss_hot | 30 | 0.059 (0.047 to 0.079) | 0.093 (0.074 to 0.125) | 1.2e-23 | 2.6e-12 |
| ff_hot | 30 | 0.058 (0.046 to 0.078) | 0.098 (0.078 to 0.132) | 3.9e-21 | 6.5e-11 |
| ss_cold | 300 | 0.062 (0.057 to 0.067) | 0.085 (0.078 to 0.092) | 5.3e-29 | 2.8e-24 |

To keep 99.9% of 2048-column arrays, a column may fail at a rate of 4.9e-7, which is a two-sided z of 5.03. Split equally between offset and gain, each takes 2.4e-7 (z = 5.16), which allows an offset sigma of 0.387 LSB and a gain sigma of 0.194% together. Taken alone, the offset sigma may reach 0.398 LSB or the gain sigma 0.199%. The largest upper bounds of the records, 0.079 LSB of offset and 0.132% of gain, lie 4.9 and 1.47 times below these limits. Note that the specification's own limit on the offset sigma (0.5 LSB) would lose 12% of arrays to offset alone.

The first 300-sample run on the present cells lost one sample (sample 51). That column's reset crossing came at count 13.6, against a mean of 27.6 and a sigma of 4.0 counts, and its comparator was still low from the transfer when the signal ramp began, so the counter stopped on the ramp's first count and every dark row read 15 LSB low. At one column in 300, most arrays would hold such a column. The logic now stops the signal ramp's count only at a low that follows a high (`doc/failures/stale-comparator-low.md`), and the record above is the 300-sample run on the fixed logic, in which every sample converted and none lies outside 2 LSB or 1% of the mean. It was taken with the bench photodiode's earlier 1 ns refill and was not run again; with the 5 ns refill the 30-sample run at ss_cold moved from 0.053 to 0.046 LSB of offset and from 0.090 to 0.094% of gain.

Note that 300 samples without a failure bound a column's failure rate only to 1.2e-2 (95%, counted directly), so the array yield above rests on the normal model of the offset and gain spread. A failure mechanism outside that model, such as the one above, shows only as a failed or outlying sample.

## Curves

Each plot is drawn by `make plots` (`scripts/plots.tcl` with gnuplot) from the run folders that it names in its footnote. The PNGs here were drawn with `make plots PLOT_RUNS=FOLDER` from the run folders that the CI run's `signoff run signoff/column.toml` left (the linearity bench at the four corners, the gain_ratio, history, model, model_gain and model_dnl benches at tt), and from the mismatch records.

![Transfer in both ranges](plots/transfer.png)

The transfer shows the transistor codes of the linearity, gain_ratio and history benches at tt against the charge of each row. The lines are the model's codes from the model_gain bench of the CI run at tt, fitted from block runs and never from these codes.

![End-point INL at five levels](plots/inl.png)

The INL is taken against the line through the first and last of the five rows, over their column steps, as the linearity bench takes it. The dashed lines are the model's crossing codes and the transistors' interpolated codes of the model bench at tt, each against its own end-point line over the rows' charge.

![Array yield against sigma](plots/yield.png)

Each curve holds the other sigma at zero. The marks are the recorded sigmas with their 95% intervals, and the dashed line is the sigma that alone keeps 99.9% of arrays. The curves take the sigmas as normal.

![DNL of the code-density run](plots/dnl.png)

The DNL comes from the model_dnl bench of the CI run at tt: the model with the Verilated RTL converts a slow linear charge ramp over the high-gain range, 256 hits per code over 1024 codes, with the model's read noise off. The two end codes collect the ramp's overflow and are left out, as the course notes "Data Converter Performance Characterization" do (section "Linearity Measurements (testing)"). Each code then receives 255 to 257 hits, so the DNL is the 1/256 step of a count, and its sign follows the ramp's curvature, which gives the upper codes slightly more hits. The INL of the same run is 0.17 LSB at tt and 0.37 LSB at ss_cold. No code is missing at any corner.
