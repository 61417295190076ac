# SG13G2 image-sensor column

This IP is one column of an image sensor on the IHP SG13G2 process. It contains a 4T pixel, a column load, a dual-gain capacitive-feedback amplifier and a 10-bit single-slope ADC. The ADC's 12-bit up/down counter counts down on the pixel's reset level and up on its signal level, so the code is already the correlated double sample: the comparator's offset and delay, the amplifier's offset and the kT/C noise of every reset switch cancel in it.

```
 photodiode ─pd─[pixel]─col─┬─[colload]
                            └─[colamp]─out─ Ca ─┐
 iramp ─[ramp]─ramp──────────────────── Cr ─────x─[comparator]─cmp─▶ column_logic ─▶ code
 column_logic ─▶ [levelshift] ─▶ az_amp, gain, ramp_rst;  az_cmp at vddl
```

The amplifier samples the column line while the pixel sits at its reset level and amplifies the change by 4 (high gain) or 1 (low gain). Its output and the falling ramp meet at node x through two equal capacitors, so the 1.2 V comparator sees half of each swing. The photodiode, the references, the row driver and the 2 pF column line are the testbench's.

## Results

Every figure below comes from the transistor schematic (no layout is drawn yet), simulated in ngspice by `bash .ci/run` in a fresh clone, with the column logic running in Icarus through d_cosim. The mismatch runs of that run are at tt, and their ranges over the other corners come from `signoff sim signoff/column.toml fpn --corner CORNER`. The dark and mid-scale codes, the ramp slope and the full scale are printed by the conversion bench. The typical corner is tt, 3.3 V, 1.2 V, 27 C. The range is over tt, ss_cold (3.0 V, 1.08 V, -20 C), ss_hot (3.0 V, 1.08 V, 85 C) and ff_hot (3.6 V, 1.32 V, 85 C).

| Figure | Bench | Typical | Range over the four corners | Limit |
|---|---|---|---|---|
| Conversion error, dark and mid-scale | conversion | 0.06% | 0.06 to 0.58% | 3% at tt, 15% |
| Dark code, high gain | conversion | 24 | 22 to 32 | |
| Mid-scale code (0.5 of full scale) | conversion | 473 | 461 to 481 | |
| Reset crossing in its 64-count window | conversion | 33.6 counts | 30.0 to 34.9 | 32 ± 8 |
| Column line settling at the amplifier's release | conversion | 0.06 LSB | 0.06 to 0.21 | 0.25 LSB |
| Ramp slope | conversion | 488 uV/count | 444 to 542 | |
| High-gain full scale on the column line | conversion | 124.9 mV | 113.6 to 138.6 | |
| Column power, ramp and counter excluded | conversion | 77 uW | 64 to 92 | 150 uW at tt |
| End-point linearity, five levels | linearity | 0.02 LSB | 0.01 to 0.83 | 3 LSB at tt, 8 LSB |
| Gain ratio | gain_ratio | 4.000 | 3.999 to 4.000 | 4.00 ± 2% |
| Offset sigma, 30 samples | fpn | 0.048 LSB | 0.042 to 0.147 | 0.5 LSB |
| Gain sigma over mean, 30 samples | fpn | 0.121% | 0.121 to 0.146% | 0.15% |
| Read noise at the floating diffusion | noise | 257 uV rms | 239 to 285 | 450 uV rms |
| Amplifier phase margin, high and low gain | stability | 94, 91 deg | 91 to 94 | 60 deg |
| Comparator phase margin in auto-zero | stability | 95 deg | 91 to 96 | 60 deg |
| Comparator delay at the ramp's slope | comparator | 9.5 ns | 9.5 to 10.7 | 30 ns |
| Amplifier settling to 0.25 LSB | colamp | 151 ns | 151 to 214 | 300 ns |
| Column-load margin at the low-gain full scale | colload | 93 mV | 68 to 179 | 50 mV |
| Floating-diffusion shift in a dark transfer | pixel | 0.02 LSB | 0.02 to 0.15 | 0.25 LSB |

Column power is taken from vdda, with the three bench references, and from vddl. The kit buffers on vddd that drive the phases are left out. The read noise is an estimate from `.noise` in the hold state, weighted by the CDS transfer over the 214 counts between the two crossings, with the quantization of both counts added. ngspice has no periodic noise analysis and its devices are silent in a transient. The dark code of about 24 is the transfer gate's channel charge that returns to the photodiode at the end of each transfer and is read out by the next one, so it is a constant black level. Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

The kit's MOS subcircuits compute junction areas and perimeters from w, l and ng when as is left at 0, which every cell relies on, and the core and column tops carry estimated wire loads on their long nets.

One 5.9 us row of the whole column at tt takes 11.7 s of CPU (the conversion deck run to 8.4 us less the same deck run to its first row at 2.5 us, one ngspice thread). The whole of `bash .ci/run` in a fresh clone, with every bench at the four corners and the 30-sample mismatch run at tt, took 3 min 4 s on 8 cores (22 min of CPU).

## Usage

The design needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13, Tcl with tcllib, GNU make, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To convert a dark and a mid-scale high-gain row at typical and print their codes:

```
make row
```

To run every test, as CI does:

```
make test
```

`make test` builds the logic's simulation from source, runs the Tcl measurement tests and the logic's own testbench, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. `bash .ci/run` installs the Debian packages that this needs and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the core and column tops |
| `rtl/column_logic.sv` | conversion control, synchronizer and 12-bit up/down counter |
| `benches/` | ngspice decks, the photodiode model, the row driver and the references |
| `scripts/` | Tcl measurement of row codes, INL and CDS noise |
| `tests/` | tcltest tests of the measurements and the logic's testbench |
| `signoff/` | configuration, the specification's locked limits and the pending list |
| `doc/` | the design review's table and the notes on design failures |
