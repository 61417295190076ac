Design review
=============

The plan of the column was reviewed before design began by readers who had no
part in it. They worked concrete cases through the plan, recomputed its budgets
and reported only faults that they could show. Nothing was simulated in the
review. Each fault below was fixed in the plan, with no limit eased, and is now
covered by the named test or run. A second reading of the plan added cases S1
and S2. A review of the first column on the schematic, run bench by bench with
``signoff sim``, added cases R11 to R17. A review of the column with its core
drawn and extracted, run the same way on row sequences, the extracted netlist
and the GDS, added cases R18 to R26, and a reading of the plan changed for them
added cases H1 to H4.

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
   * - R18
     - Reset memory. rst and its drain were both at vdda, so the reset was
       soft: at ss it restored none of a small signal in 100 ns. A high-gain
       half-scale row at ss_cold read 494 after dark rows and 524 after three
       low-gain rows at 90% of their range. The benches started the floating
       diffusion at 2.5 V, above the ss reset level, so no bench row at ss
       was ever reset.
     - the conversion gain follows the image by 6% at ss_cold (row banding);
       the lag and start-up rows at ss measured nothing
     - A flushed reset: the reset drain is pulled low with rst on at the start
       of the pixel reset, then returned to vdda. Every row bench starts below
       each corner's reset level, with a signal row ahead where history
       matters.
     - The history bench at every corner: rows ``history_code`` (the
       half-scale code after three low-gain rows at 90% within 1 LSB of the
       same row after a dark row), ``history_code_ratio`` (4.00 ± 2% from
       codes) and ``history_col_reset`` (the line's reset level within 5 mV,
       on the pending list with its attempts in
       ``doc/attempts/history-col-reset.md``); rows ``image_lag`` and
       ``steady_rows``, whose benches now start below every reset level.
   * - R19
     - A low-gain row after a high-gain row crossed at 38 to 44 counts, against
       32 ± 8 for rows of one gain. The gain edge came 303 ns before the
       auto-zero fall, and x entered the reset ramp 2.7 mV high.
     - 20 counts to the ramp's end at ss_hot; about 0.4% of 2048-column chips
       flag a column under
     - The gain stays latched at start, and a row whose range differs from
       the switches' present one begins with a 75-count gain settling phase,
       with the amplifier and comparator in reset.
     - Rows ``reset_window_gain_down`` and ``reset_window_gain_up`` of the
       gain_ratio bench (high, low and dark high rows) at every corner; the
       logic's bench (both directions of a change, back-to-back starts, the
       first row after reset).
   * - R20
     - The column cell held a ramp generator, while the fpn bench held it
       nominal because the array shares it. A ramp in every column spreads the
       slope by 3.5% (30 samples at tt).
     - the cell that an array repeats had 23 times the gain sigma limit; the
       ramp's noise is row noise
     - The ramp leaves ``cells/column.spice``; the row benches place one ramp
       beside the column; the noise bench prints the ramp's share as row
       noise.
     - The column's netlist; ``row_noise_uv`` of the noise bench.
   * - R21
     - Every via of the core was a single cut, including every capacitor
       plate, the exits of x and g and the one stack that tied the dummy frame
       and shields to vss.
     - one open via doubles the gain (a Cf half), costs 12.5% (a Cin half) or
       kills the column
     - Two or more cuts at every via on a plate, on the exits of x, g, out and
       col and at every supply joint.
     - The paired-cut count of ``layout/rules.py`` in ``make layout-check``,
       with a passing and a failing case in ``tests/cases/``.
   * - R22
     - The top plates of g (2299 um2) and x (1838 um2) had nothing above
       them. A 10 um TopMetal2 line across one block coupled 3.4 fF.
     - a 1.2 V step of an array's routing between the two samples moves the
       code by 6.9 LSB through x and 13.8 LSB through g
     - A vss TopMetal2 shield over the capacitor array, tied down by TopVia2
       arrays; the README says what may cross the core.
     - Re-extraction and every column row on the extracted core.
   * - R23
     - ``layout/core.tcl`` held a placer, a channel router with a constraint
       sort and an array router with a fixed-point search.
     - no general router is allowed in the layout script
     - The drawing is written down as placement, track and link tables.
     - DRC, LVS, the planted layout fault and the column rows.
   * - R24
     - col_settle met its row only because the ramp's start cancelled the
       line's creep. In a dark row the column line moved +123 to +128 uV
       between the reset and the signal crossing at ss_hot.
     - a black level that moves with the corner, and a settling figure that
       did not measure what CDS sees
     - The ss_hot creep came from a floating diffusion that was never reset,
       which the flushed reset removes; the transfer needed no earlier start.
       The conversion bench measures the line between the dark row's two
       crossings.
     - Row ``dark_col_change`` (at most 0.25 LSB) at every corner.
   * - R25
     - About 60% of the read-noise variance came from the bias reference
       diodes (comparator 22%, amplifier 17 and 9%, column load 10%).
     - in an array, shared bias lines would make it row noise
     - Each bias gate is filtered in the column: the amplifier's load gate
       and the column load's sink gate by rhigh and cap_cmim below the CDS
       band, the comparator's first-stage sink gate by a level sampled in
       every auto-zero.
     - The noise bench's shares (``noise_*_pct``) and read noise at every
       corner, recorded in ``doc/noise.md``.
   * - R26
     - ``make row`` stopped in a fresh clone, because the conversion bench
       needs the core's GDS and the target did not build it.
     - a new user's first command fails
     - The row target builds the layout.
     - ``.ci/run`` runs ``make row`` before the tests.
   * - H1
     - A reset to vdda (PMOS, or an NMOS gate boosted above its drain) at
       ss_cold: the select device's gate sits at the follower's level, so it
       drops 26 to 56 mV with the signal, an FD at vdda pinches the transfer
       gate, and a boost needs 4.1 to 4.5 V on a 3.3 V oxide.
     - 30 to 60 LSB of bow against the 8 LSB linearity row; image lag near
       10 LSB
     - The flushed reset, whose level is about one threshold below the sel
       and tx high level.
     - The pixel bench's select drop at the reset level and at 85% of full
       scale (``sel_drop_reset_mv``, ``sel_drop_85_mv``); rows ``linearity``
       and ``image_lag``.
   * - H2
     - The level table gave the column line 0.75 V after reset and 0.25 V at
       the low-gain full scale, under the load's floor; a reset referenced to
       it left FD below the pinning voltage after five times full scale.
     - colload_margin fails; the dark row after over-exposure reads about
       136 LSB
     - The table follows the flushed reset (about 1.0 V and 0.5 V at
       ss_cold); FD stays above the pinning voltage plus 0.1 V after five
       times full scale.
     - Rows ``colload_margin`` and ``pixel_fd_headroom`` (the floating
       diffusion at least 100 mV above the pinning voltage after five times
       full scale) and ``image_lag``.
   * - H3
     - Switching the gain in the previous row's last phase: code-out lasts
       20 ns with the amplifier released, and the first row after reset has
       no previous row.
     - the crossing stays at 40 to 44 counts
     - The gain stays latched at start and a row whose range changed gets a
       75-count settling phase; reset leaves the high range.
     - Rows ``reset_window_gain_down`` and ``reset_window_gain_up``; the
       logic's bench.
   * - H4
     - A bias filter below the CDS band (time constant near 1 us) started
       from 0 V with the benches' start.
     - the first rows' gates move 8.8 mV across a dark row (about 72 LSB)
     - A MOS switch across each filter resistor, closed from reset until the
       logic's first start; the filters sized from the noise with the
       resistor's own noise.
     - Row ``steady_rows``; each filtered gate's spread over the crossings
       (``gate_*_drift_uv``) in the conversion and overexposure benches.

The plan of the third stage (the model, the logic bench, the flow and the
yield) was read in the same way and gave cases M1 to M5. A review of the
landed column, with decks that give the shared lines their array load, gave
cases R27 to R33. R27, R28 and R33 belong to the work on the column in an
array (the comparator's supply, the reset drain's row load, the row noise) and
stay open here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's ramp slope taken from the ramp bench's load is 1.6% faster
       than the column's, whose extracted core slows it.
     - at 85% of full scale the model reads about 14 LSB low, against 2
     - The fit runs the ramp into the extracted core's ramp port with the
       column's wire load.
     - Row ``model_agreement`` at every corner; the model bench prints
       ``fitted_slope_uv_per_count`` beside the linearity run's
       ``linearity_slope_uv_per_count``.
   * - M2
     - A slip patched into ``cells/colamp.spice`` never reaches a bench,
       because the core is extracted; a layout slip is refused by LVS; a slip
       in a schematic block moves the fit and the transistors together.
     - the model's circuit fault would never fail its row
     - The fault is planted in a schematic block and aimed at an absolute
       figure of the model, the full scale of ``model_gain``.
     - The fault ``model_ramp_sink_doubled`` (the ramp's output sink at twice
       its width) and its rerun of row ``model_full_scale``.
   * - M3
     - OpenROAD takes only one of -early and -late in one
       ``set_timing_derate``; the stock grid's TopMetal rings need 16.5 um a
       side, more than the stripe holds.
     - the flow stops before timing or leaves no core
     - Two derate commands; an own PDN_TCL without a ring; DIE_AREA and
       CORE_AREA set by hand.
     - The flow bench's rows ``flow_violations``, ``flow_setup_slack`` and
       ``flow_hold_slack``.
   * - M4
     - Without the amplifier's release step at x the model's reset count is
       48 to 50 against 34 on transistors.
     - a row near full scale converts on transistors and reads over in the
       model; no bench can push the crossing out of its window
     - v_az, fitted from a release run of the extracted core, is a parameter
       of the model.
     - The model bench prints both reset counts of each level; the logic
       bench pushes the reset crossing out of its window with v_az and
       requires under.
   * - M5
     - Integer codes differ by a count where both crossings move by the same
       fraction; the dark offset that CDS leaves is missing; a follower fit
       over the low-gain range errs by 0.3 to 0.6 LSB at the high-gain 85%
       level.
     - most of the 2 LSB budget gone before the gain chain
     - The agreement is taken between the model's crossing times and the
       transistors' interpolated codes; the follower is fitted for each range
       over its own charges; the model has a dark-offset term.
     - Row ``model_agreement`` at every corner, with both integer code lists
       printed.
   * - R27
     - The comparator's first stage is a PMOS common-source stage on vddl, so
       its trip follows vddl: 4.06 LSB for a 1 mV step between the crossings
       of a dark row at tt. Each comparator's vddl current steps when it
       flips, so 2047 columns step vddl by 10 to 12 mA at counts that follow
       the image.
     - streaking, about 45 LSB through 1 Ohm of vddl grid
     - Open. A differential first stage with a tail and a supply current that
       does not depend on the output state, with the logic on a ground of its
       own, belong to the work on the column in an array.
     - Open: the streak bench and its vddl sensitivity row, with that work.
   * - R28
     - The benches' rd line carries one pixel, while a row flushes 2048
       floating diffusions (65.7 pF, 130 to 180 pC). The far-end rd falls only
       to 0.8 to 1.2 V in the 5-count flush, and rst and rd start on the same
       edge.
     - the flushed reset is not shown to flush in an array
     - Open. rst leading rd, a flush of its far-end length and benches whose
       rd line carries the rest of the row belong to the work on the column
       in an array.
     - Open: the history bench and the far-end flush depth on the loaded
       line, with that work.
   * - R29
     - The old logic bench kept only the last rise and fall of each output in
       a row and checked gain only when px_rst rose. A one-count px_tx pulse
       at count 3 of the settling phase, az_cmp low for one count in the
       gain-settling phase and gain switched at count 73 of that phase each
       passed all of its checks.
     - a transfer before the reset sample or a broken auto-zero would pass
     - The bench around the model compares every phase output on every clock
       with an expected row sequence of its own.
     - ``make logic-slips``: each of the three slips, patched into a copy of
       the RTL, fails the bench (92, 8 and 622 failures). The planted fault
       ``logic_counts_up_in_reset_ramp`` fails row ``logic_bench``.
   * - R30
     - The back-to-back check read code at the valid edge that loads it, and
       passed on the RTL only by Icarus's event order; the routed netlist
       failed it. A stuck state machine hung the bench.
     - a check that passes by event order; a bench that cannot fail on a hang
     - Code and the flags are sampled away from the loading edge, and the
       bench ends in ``$fatal`` after a bounded number of clocks.
     - ``make logic-gates``: the bench on the flow's routed netlist at zero
       delay ends with 0 failures. ``make logic-slips``: a sequencer stuck in
       the settling phase ends in ``$fatal``.
   * - R31
     - The README named the wrong worst setup path; Magic's GDS write
       reported 10 CIF problems that nothing checked; the 300-sample mismatch
       record predated the flushed reset and the bias filters.
     - records that do not say what was run
     - The README names the routed result's path (phase[3] to az_amp's
       flip-flop, 0.321 ns). ``layout/core.tcl`` saves Magic's feedback
       after the write and fails on any entry that it does not name; the
       THKOX entries are named harmless, because the kit's DRC is clean and
       LVS matches. The 300 samples were run again on the present cells.
     - ``make layout``; ``doc/mismatch-300.txt`` and the datasheet's yield.
   * - R32
     - The floating diffusion is 32.1 fF, 24.6 fF of it a 16 um2 cap_cmim:
       4.99 uV/e-, so the read noise of 132 uV at tt is 26 e-. MIM layers are
       opaque.
     - the noise row is met in uV while the figure a camera designer reads is
       high; the MIM must stay off the photodiode
     - The datasheet gives the conversion gain, the read noise in electrons,
       and the MIM's place and area. A smaller floating diffusion is later
       work.
     - ``doc/datasheet.md``.
   * - R33
     - The ramp's noise is 17 of 132 uV at tt (12 to 14% over the corners),
       and the noise deck holds vdda, vddl and the ramp's reference
       noiseless.
     - visible row noise once the array's ramp buffer adds its own
     - Open. The supply sensitivities and a row-noise limit belong to the
       work on the column in an array and the shared ramp buffer.
     - Open: the streak bench's sensitivities, with that work.
   * - B1
     - The row benches' 0.9 ns step carried the photodiode's well past vpin
       and misplaced the transfer gate's returned charge; image lag read
       0.026 LSB, not 0.50.
     - a false datasheet figure
     - 5 ns refill; chgtol 0.1 fC.
     - Row ``photodiode_well``; ``image_lag``.
