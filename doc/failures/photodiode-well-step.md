# The photodiode's well past its pinning voltage in the row benches

The over-exposure bench gave an image lag of 0.026 LSB at tt (0.026 to 0.19 LSB over the four corners). Run with a largest step of 0.2 ns instead of the row benches' 0.9 ns, the same deck gave 0.50 LSB at tt, and no other figure of it moved by more than a tenth. The image_lag row (1 LSB) passed either way.

Two errors of the 0.9 ns step nearly cancelled.

- The photodiode model refilled its well toward vpin with a 1 ns time constant. Gear's second order carries such a decay past its end once a step exceeds half the time constant, so the well passed vpin in every transfer, by 54 uV in the bright row at tt (2.1 aC on 40 fF): that transfer moved more charge than had been collected.
- The step control's charge tolerance, chgtol, is 10 fC by default, far above the charge that sets the lag. When tx closes, the transfer gate's channel returns about 190 aC to the photodiode, and 2.2 aC more at the bright row's low floating diffusion than at a dark row's; the next dark row transfers that charge. At 0.9 ns with the default tolerance, each dark transfer left the well 8 uV (0.3 aC) away from where finer steps put it.

Fix:

- `benches/photodiode.inc` refills the well with a 5 ns time constant, more than five times the largest step, so that the well cannot pass vpin.
- The over-exposure and history benches set chgtol to 0.1 fC, because their figures rest on the charge that one row leaves to the next.
- The over-exposure bench prints the well's highest level above vpin over the run (`well_over_pin_uv`), and the row `photodiode_well` holds it to 1 uV. It read 53.5 uV at tt before the fix, and 0 at every corner after it.

Runs of the over-exposure deck at tt on the extracted core, the first through `signoff sim` alone on the machine, the others by hand from copies of its run folder with four to eight runs sharing the machine:

| Refill | Largest step | chgtol | Well above vpin | lag_lsb | Analysis time |
|---|---|---|---|---|---|
| 1 ns | 0.9 ns | 10 fC | 53.5 uV | 0.026 | 149 s |
| 5 ns | 0.9 ns | 10 fC | 0 | 0.427 | 178 s |
| 10 ns | 0.9 ns | 10 fC | 0 | 0.411 | 174 s |
| 5 ns | 0.45 ns | 10 fC | 0 | 0.453 | 284 s |
| 1 ns | 0.2 ns | 10 fC | 0 | 0.502 | 523 s |
| 5 ns | 0.2 ns | 10 fC | 0 | 0.503 | 490 s |
| 5 ns | 0.1 ns | 10 fC | 0 | 0.509 | 887 s |
| 1 ns | 0.9 ns | 0.01 fC | 0.05 uV | 0.505 | 353 s |
| 5 ns | 0.9 ns | 0.1 fC | 0 | 0.501 | 296 s |
| 5 ns | 0.9 ns | 0.01 fC | 0 | 0.501 | 358 s |
| 5 ns | 0.9 ns | 0.001 fC | 0 | 0.504 | 407 s |

The slower refill alone stops the well at vpin but leaves the lag 15% low. The tighter tolerance alone resolves the lag, but it leaves the well 0.05 uV above vpin, which depends on the step control. The two together read the lag within 0.01 LSB of the 0.1 ns run, at about a third of its time.

The history bench rests on the same charge. At tt the well's level before each of its two half-scale rows agrees with a 0.2 ns run within 0.5 uV (0.02 aC), and code_shift_lsb reads 0.30 (0.086 before the fix). Its value still moves by a few hundredths of an LSB with the step and the tolerance (0.26 at 0.01 fC, 0.32 at 0.2 ns with 0.1 fC, 0.33 at 0.2 ns with the default tolerance), because each code is read from interpolated comparator edges.

The other row benches (conversion, linearity, gain_ratio, fpn, full_scale) keep the default tolerance, because none of their figures is the difference between what a bright and a dark row leave to the next row. The tolerance moves an fpn sample's offset by up to 0.025 LSB at tt (samples 3 and 19: 0.085 and 0.020 LSB at 10 fC, 0.083 and -0.005 LSB at 0.1 fC), against the 0.5 LSB of offset_sigma. On 8 cores the CI run took about 16 min before the fix, 45.5 min with 0.1 fC in every row bench, and takes about 35 min with it in these two benches alone.
