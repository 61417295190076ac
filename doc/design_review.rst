Design review
=============

The plan of the column was reviewed before design began by readers who had no
part in it. They worked concrete cases through the plan, recomputed its budgets
and reported only faults that they could show. Nothing was simulated in the
review. Each fault below was fixed in the plan, with no limit eased, and is now
covered by the named test or run. A second reading of the plan added cases S1
and S2. A review of the first column on the schematic, run bench by bench with
``signoff sim``, added cases R11 to R17.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dark row at typical. The ramp falls from the trip point as soon as the
       comparator is released, so after injection and kT/C about half of the
       columns flip at count 0 and the reset count clips.
     - blocks the column
     - The ramp falls while the comparator is still in auto-zero, and returns
       to vramp0 above the stored level before the reset ramp starts.
     - ``reset_count`` of the conversion and linearity benches, held to 32 ± 8
       at every corner by the row ``reset_window``.
   * - R2
     - Dark transfer at ss_cold. A photodiode held at its pinning voltage keeps
       tx conducting until FD falls to that voltage, so every pixel reads
       over-range in high gain.
     - blocks the column
     - The photodiode model's capacitance collapses at the pinning voltage, so
       an empty photodiode floats.
     - Pixel bench: ``dark_shift_lsb`` below 0.25 and ``charge_error_pct``
       below 1 (rows ``pixel_dark_transfer`` and ``pixel_charge``).
   * - R3
     - Full-scale signal at typical. Both ramps start above the auto-zero
       level, so a full-scale signal crosses after the end of a 1024-count
       signal ramp.
     - misses the full scale
     - The signal ramp spans 1088 counts, the code is 12 bits in two's
       complement, with over and under flags.
     - Logic bench (codes near both ends of the signal ramp), and the
       full-scale bench at every corner: a row at 100% of the nominal full
       scale converts without the over flag at tt (row ``full_scale_tt``), and
       the full scale in mV is printed at each corner.
   * - R4
     - ss corners with cap wcs. A fixed bench iramp into a larger C_ramp makes
       a level near full scale read over-range, and ff_hot codes run 11% high.
     - misses linearity near full scale
     - The conversion error is taken against the ramp slope that the bench
       measures, the linearity levels stop at 85% of the nominal full scale,
       and the datasheet gives the full scale at each corner.
     - ``slope_uv_per_count`` and ``full_scale_mv`` of the conversion bench at
       every corner.
   * - R5
     - Low-gain full scale at 3.0 V, ss_cold. The rst feedthrough and the select
       drop were left out of the level chain, so colload leaves saturation.
     - misses the saturation requirement
     - Both drops are in the level table, select W/L is 3 or more, and colload
       stays saturated down to col = 0.20 V.
     - Colload bench: ``colload_margin_mv`` of at least 50 at every corner (row
       ``colload_margin``).
   * - R6
     - Any row. The amplifier was released with the pixel reset, so the rst
       feedthrough arrived after the amplifier had sampled.
     - blocks the column
     - rst falls 588 ns before az_amp is released. The ramp's fall in
       auto-zero and its return also come before the release, because the
       fall drags the amplifier's virtual ground and, through Cin, the column
       line (``doc/attempts/col-settle.md``).
     - Logic bench (phase order), and ``col_settle_lsb`` of the conversion
       bench, at most 0.25 (row ``col_settle``).
   * - R7
     - Bright pixel in high gain at ff_hot. The amplifier output rises to
       vdda and drives x to about 2.0 V against a 1.32 V comparator supply.
     - degrades margin
     - The colamp output is clamped 0.80 to 1.0 V above its reset level, 1.6
       to 2 times its full scale.
     - The over-exposure bench at every corner: x stays within -0.3 V and
       vddl + 0.3 V (row ``overexposure_x``), the bright row sets over
       (``overexposure_over``), the clamp swings back by at most 5% of its step
       (``overexposure_clamp``) and the dark row after it matches the dark row
       before within 1 LSB (``image_lag``).
   * - R8
     - CI at four corners. At 24 s of CPU for each microsecond a row takes
       minutes and the whole run up to 90 minutes.
     - blocks the 30-minute CI
     - The CPU time of one row is measured first, each run ends soon after its
       last comparator edge, and the clock stays in the digital domain.
     - CPU time of one row and of CI in the README's results.
   * - R9
     - Comparator at ss_cold, 1.08 V. With the auto-zero loop around both
       stages, 60 degrees of phase margin limits the delay to about 88 counts.
     - misses conversion and offset
     - The auto-zero loop closes around the first stage only.
     - ``pm_cmp_az_deg`` of the stability bench, and the reset window (R1).
   * - R10
     - Noise bench. In the hold state the virtual ground and x are held only by
       capacitors and open switches, so the operating point is set by leakage.
     - makes read noise meaningless
     - The noise deck ties each such node to its hold level through
       100 MOhm, and bisects each tie until out and the comparator's first
       stage sit at their reset-state levels. The reset kT/C of each switch
       appears in both counts and cancels.
     - The noise bench prints the operating points of out and x. The test
       ``noise-1`` of ``tests/measure.test`` integrates a known RC to kT/C.
   * - S1
     - Comparator delay near 30 counts plus the synchronizer moves the reset
       crossing to count 63, and a sample one count slower misses the window
       while the offset row, read from interpolated edges, still passes.
     - yield loss
     - The comparator's delay is about 10 ns (2.5 counts) at every corner.
       The ramp falls 42 counts during auto-zero, so the fall, the ramp's
       return, the delay and the synchronizer put the crossing near count 32. A row whose code is flagged, or whose logic code differs
       from its interpolated code by more than 1.5, fails its bench.
     - ``reset_count`` at every corner (row ``reset_window``), and the check
       in ``scripts/column_post.tcl`` that every bench of rows applies,
       including each fpn sample.
   * - S2
     - No bench reaches the low-gain full scale, where the column load has
       the least headroom.
     - misses the saturation requirement unseen
     - The follower runs near weak inversion with a large floating-diffusion
       capacitance, so the column line's reset level is 1.06 V or more and the
       low-gain full scale 0.56 V or more. The colload bench takes the margin
       500 mV below the reset level that the pixel gives at each corner, and
       the gain_ratio bench converts a low-gain step of 0.9 of full scale.
     - ``colload_margin_mv`` at every corner (row ``colload_margin``).
   * - R11
     - Seven high-gain rows at tt, four dark, one at half scale and two dark,
       read 24, 2, 1, 1, 471, 2, 2. Only the first row after start-up read
       about 24 LSB dark.
     - the conversion and fpn benches read their dark row from the start-up
       transient
     - A start-up shutter holds rst and tx high while the ramp's mirror
       charges, so the photodiode starts the first row in the state that a
       dark transfer leaves.
     - The first two dark rows of the over-exposure bench agree within 1 LSB
       at every corner (row ``steady_rows``).
   * - R12
     - A dark row after a row at five times the high-gain full scale read about
       14 LSB high, and a high-gain row after a low-gain row 9 LSB high.
     - image lag of 0.3% of the previous row's signal
     - The transfer gate has no diffusion of its own on the photodiode side,
       whose junction charge followed the floating diffusion's level when tx
       closed, and it is 0.3 um wide.
     - Row ``image_lag`` of the over-exposure bench, and the attempts in
       ``doc/attempts/image-lag.md``.
   * - R13
     - The bench's full-scale charge converted to 946 codes at tt.
     - no bench converted the full scale
     - ``q_fs`` moves the column line by 125 mV at tt.
     - The full-scale bench (R3).
   * - R14
     - R3 and R7 had no transistor bench.
     - full scale and over-exposure unverified
     - Short benches at every corner.
     - Rows ``full_scale_tt``, ``overexposure_x``, ``overexposure_over``,
       ``overexposure_clamp`` and ``image_lag``.
   * - R15
     - Gain sigma 0.121% at tt and 0.146% at ff_hot, of which the
       capacitors gave 0.106%.
     - 3% of margin at ff_hot
     - The capacitor units are 400 um2 (0.075% for both ratios), and the
       transistor term was found by a decomposition of the fpn bench.
     - The decomposition table in ``doc/mismatch.md``, the fpn rows, and
       ``make mismatch`` (300 samples at the worst corner).
   * - R16
     - The column load's triode level shift had its gate on vdda. The margin
       fell to 46.6 mV at ff, -20 C and 3.6 V.
     - the load can leave saturation
     - The level shift is a poly resistor carrying the bench reference, so it
       no longer depends on vdda.
     - Row ``colload_margin`` at every corner, and the colload bench at the
       crossings of ``make crossings`` (81 mV at worst).
   * - R17
     - The noise bench held the ramp in reset.
     - the ramp's reset kT/C and sink noise were left out of the read noise
     - The noise bench adds two kT/C samples of the ramp and its sink's noise
       current integrated to a dark crossing in each ramp.
     - ``ramp_noise_uv`` of the noise bench, in ``read_noise_uv``, and the
       tests ``ramp-1`` to ``ramp-5`` of ``tests/measure.test``.
