# Column mismatch

A column's fixed pattern is the spread of its own circuits: the gain sigma over the mean gain, and the offset sigma after digital CDS. The specification limits them to 0.15% and 0.5 LSB, and the design budgets 0.10% and 0.25 LSB. The fpn bench converts a dark and a half-scale high-gain row for each mismatch sample and takes both figures from the interpolated comparator crossings. The pixel and the ramp stay nominal in it. A column averages its pixels' offsets over its rows, and the ramp is not a column block: one generator drives the Cr of every column of the array, and the benches place it beside the column. Its slope error is common to all columns, so it is a row-wide gain that the array trims, not column fixed pattern. A ramp in every column would spread the slope by 3.5% (30 samples at tt), 23 times the gain sigma limit, which is why the array shares one. signoff runs it with 30 fixed seeds. Each table says whether its figures come from the extracted core or from the schematic.

## Results

The core (amplifier, Ca, Cr and comparator) is taken from its drawn layout, extracted with its wire capacitance, as `signoff/column.toml` sets it. The column load, level shifters, pixel and ramp are schematics.

| Corner | Gain sigma over mean | Offset sigma | Run |
|---|---|---|---|
| tt | 0.088% | 0.027 LSB | `signoff run signoff/column.toml` (clean-clone CI run) |
| ss_cold | 0.094% | 0.046 LSB | `signoff sim signoff/column.toml fpn --corner ss_cold,ss_hot,ff_hot --samples 30 -j 8` |
| ss_hot | 0.093% | 0.059 LSB | the same run |
| ff_hot | 0.098% | 0.058 LSB | the same run |

These are the final cells, with the flushed reset, the bias filters and the sampled comparator bias, and the core drawn with via arrays and its shield, and the bench photodiode refills its well with a 5 ns time constant (`doc/failures/photodiode-well-step.md`). With its earlier 1 ns refill, whose well passed vpin in every transfer, the same runs gave 0.088, 0.090, 0.093 and 0.088% of gain and 0.069, 0.053, 0.062 and 0.069 LSB of offset. The same runs on the design before those changes gave 0.080, 0.081, 0.077 and 0.071% of gain and 0.096, 0.098, 0.114 and 0.079 LSB of offset. The gain sigma rose by about a tenth, within the 13% by which a 30-sample sigma scatters, and the offset fell by about a third; the two changes were not split by a decomposition. Before the amplifier's bias stack went to 2 uA and the amplifier was released after the comparator, the same runs gave 0.072, 0.080, 0.076 and 0.073% of gain and 0.061, 0.075, 0.108 and 0.068 LSB of offset.

On the schematic, before the first-side switch XMaz was lengthened to 0.5u, the same runs with `--schematic` gave:

| Corner | Gain sigma over mean | Offset sigma |
|---|---|---|
| tt | 0.085% | 0.059 LSB |
| ss_cold | 0.095% | 0.109 LSB |
| ss_hot | 0.089% | 0.113 LSB |
| ff_hot | 0.088% | 0.063 LSB |

A sigma from 30 samples scatters by about 13% (one sigma), and its 95% interval runs from 0.80 to 1.34 times the value. `make mismatch` therefore runs 300 samples at ss_cold, the corner that read highest on the schematic, and writes `doc/mismatch-300.txt`. On the present cells and the fixed signal-ramp stop (`make mismatch MISMATCH_JOBS=6`, extracted core) it gives a gain sigma over mean of 0.085% (95% interval 0.078 to 0.092%) and an offset sigma of 0.062 LSB (0.057 to 0.067 LSB), with no failed run and no sample outside 2 LSB of offset or 1% of gain, so the 0.10% and 0.25 LSB budgets hold at that corner. The run took about 60 minutes on six cores shared with other jobs. It was taken with the bench photodiode's 1 ns refill and was not run again. The run before the fix lost sample 51 (`doc/failures/stale-comparator-low.md`), and on the design before the flushed reset and the bias filters the same run gave 0.078% and 0.103 LSB. Over the 300 samples the logic's reset count (the first row of each run log) has a mean of 27.6 and a sigma of 4.0 counts, from 15 to 39 counts, all inside the 64-count reset ramp (3.5 counts, 17 to 37, on the earlier design); CDS cancels it, and the reset_window row (32 ± 8 counts) judges the nominal column only.

## Matched areas

Local mismatch falls as A0 over the square root of the area. The PDK gives A0 = 1%·um for cap_cmim, 7 mV·um for sg13_hv_nmos, 4.5 mV·um for sg13_hv_pmos, 3.9 mV·um for sg13_lv_nmos and 2.2 mV·um for sg13_lv_pmos.

| Pair | Devices | Area of each | Sigma | Effect on the column |
|---|---|---|---|---|
| Cin/Cf | 4 Cu and 1 Cu, Cu = two cap_cmim 6.67u by 30u | 1600 and 400 um2 | 0.025% and 0.050% | 0.056% of gain |
| Ca/Cr | 2 Cu each | 800 um2 | 0.035% | 0.050% of gain |
| colamp XMref, XMmirror | sg13_hv_nmos 4.4u by 1u and 8.8u by 1u | 4.4 and 8.8 um2 | 3.3 and 2.4 mV | about 5% sigma of the core current, 0.009% of the amplifier's gain |
| colamp XMpbias, XMp | sg13_hv_pmos | 8 and 64 um2 | 1.6 mV and 0.6 mV | about 1% of the core current |
| comparator XMaz_x | sg13_lv_nmos 0.3u by 0.13u | 0.04 um2 | 20 mV | leakage into x, which the T switch keeps under 1 pA |
| colload XMbref, XMsink | sg13_hv_nmos | 64 and 256 um2 | 0.9 mV and 0.4 mV | about 2% of the load current, 0.02 to 0.03% of gain |

The capacitors give 0.075% together, which leaves 0.066% for the transistors within the 0.10% budget. The follower's gain falls by 0.009% for each 1% of extra load current (fpn bench at ff_hot, nominal, with ib_load raised by 5%: gain 499.92 to 499.70 counts), which is how the column load's current spread reaches the gain. The amplifier's open-loop gain of 62 to 66 dB leaves its closed-loop gain 0.3% short of Cin/Cf, but that shortfall spreads by only 0.009% (colamp bench, 30 samples at ff_hot, transistors only), so the finite gain is not a term of the budget.

## Decomposition

Each case holds every device of the PDK nominal (mm_ok = 0) except the group that it names, in copies of the cells and benches under `build/mismatch/CASE/`. A group is the subcircuit that holds the device, the kit's standard cells (logic) or the testbench's own devices (bench). A nominal device draws no random number, so the later devices take other draws than in the full run. Each case is therefore an independent 30-sample estimate, and the cases add in quadrature only within their scatter.

The split runs on the core's schematic, because an extraction does not carry mm_ok device by device. It was run block by block at ff_hot, the corner that read highest when it began, and at tt only for the capacitors and transistors of the later cells. The first block of the table is the design before the changes below (the amplifier at 9 uA, a single NMOS auto-zero switch), and the last three rows are the cells before the flushed reset and the bias filters, on which the split was not run again. The benches changed between some of those runs, as the notes say.

| Case | Design | Corner | Gain sigma over mean | Offset sigma | Run |
|---|---|---|---|---|---|
| all | before | ff_hot | 0.096% | 0.111 LSB | `make mismatch-case MISMATCH_CASE=all MISMATCH_CORNER=ff_hot` |
| capacitors | before | ff_hot | 0.074% | 0.060 LSB | `make mismatch-case MISMATCH_CASE=capacitors MISMATCH_CORNER=ff_hot` |
| transistors (1) | before | ff_hot | 0.051% | 0.250 LSB | `make mismatch-case MISMATCH_CASE=transistors MISMATCH_CORNER=ff_hot` |
| colamp (2) | before | ff_hot | 0.025% | 0.131 LSB | `make mismatch-case MISMATCH_CASE=colamp MISMATCH_CORNER=ff_hot` |
| comparator | before | ff_hot | 0.079% | 0.104 LSB | `make mismatch-case MISMATCH_CASE=comparator MISMATCH_CORNER=ff_hot` |
| colload | before | ff_hot | 0.030% | 0.040 LSB | `make mismatch-case MISMATCH_CASE=colload MISMATCH_CORNER=ff_hot` |
| levelshift | before | ff_hot | 0.019% | 0.055 LSB | `make mismatch-case MISMATCH_CASE=levelshift MISMATCH_CORNER=ff_hot` |
| comparator (3) | T switch | ff_hot | 0.023% | 0.074 LSB | `make mismatch-case MISMATCH_CASE=comparator MISMATCH_CORNER=ff_hot` |
| transistors | later | tt | 0.021% | 0.034 LSB | `make mismatch-case MISMATCH_CASE=transistors MISMATCH_CORNER=tt` |
| capacitors | later | tt | 0.078% | 0.021 LSB | `make mismatch-case MISMATCH_CASE=capacitors MISMATCH_CORNER=tt` |
| transistors | later | ff_hot | 0.030% | 0.066 LSB | `make mismatch-case MISMATCH_CASE=transistors MISMATCH_CORNER=ff_hot` |

Notes:

1. An earlier bench, whose first dark row still carried the start-up transient and whose half-scale charge was 4.4 fC. The offset is inflated by it.
2. A bench with a 4.71 fC half-scale charge, whose start-up shutter gates drew mismatch.
3. The T switch with two minimum switches, before XMaz was made 0.5u long.

The decomposition found two transistor terms of the budget's size. The comparator's auto-zero switch leaked into x while the signal ramp ran, and the spread of that leakage read as 0.079% of gain at ff_hot (see the failure note on the comparator's switch leakage). The amplifier's 1.1 um2 bias mirror let its core current spread by 12%, which gave 0.025% of gain and most of the offset. The column load's current spread gives about 0.03% through the follower's gain and is left to that block.

## Changes

| Device | Before | After | Reason |
|---|---|---|---|
| colamp XMref, XMmirror | w=2.2u l=0.5u | w=4.4u l=1u | core current sigma 12% to 6% |
| colamp XMp, XMpc | w=9u | w=16u | 16 uA, settling after the 400 um2 units |
| colamp XMin | w=20u ng=4 | w=36u ng=6 | same current density, so the virtual ground and the clamp stay where they were |
| colamp XMmirror, XMpbias, XMpcas | w=4.4u, 1u, 2u | w=8.8u, 2u, 4u | bias stack at 2 uA, for the settling (doc/attempts/colamp-settling.md); larger mirror areas |
| comparator XMaz | w=0.3u l=0.13u, first to x | w=0.3u l=0.5u, first to mid | first half of the T switch, opens last |
| comparator XMaz_x | | w=0.3u l=0.13u, mid to x | x half of the T switch |
| comparator XMtie | | w=0.3u l=0.13u, mid to pbias | holds mid near x's trip level while az is off |

The capacitors are unchanged: each Cu is two cap_cmim of 6.67u by 30u, and Ca and Cr are four each.

## Running the cases

To copy the cells and benches for one case and run its 30 samples:

```
make mismatch-case MISMATCH_CASE=comparator MISMATCH_CORNER=tt
```

The cases are all, capacitors, transistors, colamp, cin_cf, ca_cr, comparator, colload, levelshift, logic and bench (`scripts/mismatch_case.tcl`). Each run takes about 25 CPU-minutes, and `MISMATCH_JOBS` (default 3) sets the ngspice runs at once. The results land in `build/mismatch/fpn-CASE-CORNER/`.

To run the 300 samples and write the committed report:

```
make mismatch
```

`MISMATCH_SAMPLES`, `MISMATCH_CORNER` and `MISMATCH_REPORT` change the sample count, the corner and the report's path. The report gives both sigmas with their chi-square 95% intervals, the runs that failed, the columns outside 2 LSB of offset or 1% of gain from the mean, and signoff's own verdicts on the two rows. The target writes the report even when a row is missed, and fails only when the results cannot be read.
