// Column logic testbench around the model

`timescale 1ns / 1ps

module column_logic_tb;

    // Row timing in counts
    localparam int GAIN_SETTLE = 75;
    localparam int ROW         = 1499;
    localparam int OUT_START   = 1494;
    localparam int SEGMENTS    = 13;
    localparam int FULL_SCALE  = 1024;

    // Phase outputs outside a row: az_amp, az_cmp and ramp_rst high
    localparam logic [6:0] IDLE_LEVELS = 7'b0001110;

    // Clocks that a row may run past its end, and that the whole bench may take
    localparam int ROW_MARGIN  = 100;
    localparam int CLOCK_LIMIT = 200000;

    // Shift of the release step that moves the reset crossing out of its window
    localparam real WINDOW_SHIFT_COUNTS = 150.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        gain_hi;
    logic        cmp, model_cmp;
    logic        px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass, valid, over, under;
    logic [11:0] code;
    real         charge = 0.0;
    bit          cmp_unknown = 1'b1;

    column_logic dut (
        .clk, .rst_n, .start, .gain_hi, .cmp,
        .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain, .bias_bypass,
        .code, .valid, .over, .under
    );

    column_model model (
        .clk, .charge, .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain,
        .cmp(model_cmp)
    );

    // The comparator is unknown until the first reset has been applied
    bit          cmp_low = 1'b0;

    assign cmp = cmp_unknown ? 1'bx : model_cmp && !cmp_low;

    always #2 clk = ~clk;

    int checks         = 0;
    int failures       = 0;
    int reset_unknowns = 0;
    int reports        = 0;
    int clocks         = 0;

    task automatic fail(input string what);
        failures++;
        reports++;
        if (reports <= 40)
            $display("  FAIL %s", what);
        else if (reports == 41)
            $display("  further failures are counted but not printed");
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok)
            fail(what);
    endtask

    // Phase outputs in each segment of a row, from the start edge.
    // Columns: px_rst px_flush px_tx az_amp az_cmp ramp_rst valid
    task automatic segment(input int index, output string name, output int counts, output logic [6:0] levels);
        case (index)
            0:  begin name = "pixel reset, flush";    counts = 5;    levels = 7'b1101110; end
            1:  begin name = "pixel reset";           counts = 30;   levels = 7'b1001110; end
            2:  begin name = "column settling";       counts = 50;   levels = 7'b0001110; end
            3:  begin name = "auto-zero fall";        counts = 42;   levels = 7'b0001100; end
            4:  begin name = "comparator released";   counts = 2;    levels = 7'b0001000; end
            5:  begin name = "ramp returned";         counts = 53;   levels = 7'b0001010; end
            6:  begin name = "amplifier released";    counts = 10;   levels = 7'b0000010; end
            7:  begin name = "reset ramp";            counts = 64;   levels = 7'b0000000; end
            8:  begin name = "before transfer";       counts = 10;   levels = 7'b0000010; end
            9:  begin name = "transfer pulse";        counts = 50;   levels = 7'b0010010; end
            10: begin name = "after transfer";        counts = 90;   levels = 7'b0000010; end
            11: begin name = "signal ramp";           counts = 1088; levels = 7'b0000000; end
            default: begin name = "code out";         counts = 5;    levels = 7'b0000011; end
        endcase
    endtask

    logic [6:0] row_levels [0:ROW-1];
    string      row_segment [0:ROW-1];
    int         segment_count [0:ROW-1];
    int         segment_start [0:SEGMENTS];

    // Unroll the segments into one entry for each count of a row
    initial begin
        int    at;
        string name;
        int    counts;
        logic [6:0] levels;

        at = 0;
        for (int index = 0; index < SEGMENTS; index++) begin
            segment(index, name, counts, levels);
            segment_start[index] = at;
            for (int n = 0; n < counts; n++) begin
                row_levels[at] = levels;
                row_segment[at] = name;
                segment_count[at] = n;
                at++;
            end
        end
        segment_start[SEGMENTS] = at;
        if (at != ROW || segment_start[SEGMENTS - 1] != OUT_START)
            $fatal(1, "column_logic_tb: the segments add up to %0d counts, not %0d", at, ROW);
    end

    // Follow the row as the bench sees it: a start in idle begins a row, and
    // a range other than the latched one adds the gain settling phase.
    bit   in_row = 1'b0;
    int   row_count = 0;
    int   settle = 0;
    int   rows_started = 0;
    logic expected_gain = 1'b1;
    logic expected_bypass = 1'b1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_row          = 1'b0;
            row_count       = 0;
            expected_gain   = 1'b1;
            expected_bypass = 1'b1;
        end else if (in_row) begin
            row_count++;
            if (row_count == settle + ROW)
                in_row = 1'b0;
        end else if (start === 1'b1) begin
            in_row          = 1'b1;
            row_count       = 0;
            settle          = gain_hi !== expected_gain ? GAIN_SETTLE : 0;
            expected_gain   = gain_hi;
            expected_bypass = 1'b0;
            rows_started++;
        end
    end

    // Expectations of the row whose code is loaded next
    string row_name       = "";
    real   expected_code  = 0.0;
    bit    code_checked   = 1'b0;
    bit    expected_over  = 1'b0;
    bit    expected_under = 1'b0;
    int    loads          = 0;
    int    failures_before_load = 0;

    logic [11:0] held_code  = '0;
    logic        held_over  = 1'b0;
    logic        held_under = 1'b0;
    bit          checking   = 1'b0;
    bit          reset_seen = 1'b0;

    function automatic int unknown_outputs();
        return int'($isunknown(px_rst)) + int'($isunknown(px_flush)) + int'($isunknown(px_tx))
             + int'($isunknown(az_amp)) + int'($isunknown(az_cmp)) + int'($isunknown(ramp_rst))
             + int'($isunknown(gain)) + int'($isunknown(bias_bypass)) + int'($isunknown(valid))
             + int'($isunknown(over)) + int'($isunknown(under)) + int'($isunknown(code));
    endfunction

    function automatic string where_in_row();
        if (!in_row)
            return "idle";
        if (row_count < settle)
            return $sformatf("gain settling, count %0d", row_count);
        return $sformatf("%s count %0d, count %0d of the row", row_segment[row_count - settle],
                         segment_count[row_count - settle], row_count - settle);
    endfunction

    task automatic compare_output(input string name, input logic actual, input logic expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b at clock %0d (%s)", name, actual, expected, clocks,
                           where_in_row()));
    endtask

    // Compare every output on every falling edge, away from the rising edge that moves them
    task automatic compare_outputs();
        logic [6:0] levels;
        int         unknowns;

        if (in_row && row_count >= settle)
            levels = row_levels[row_count - settle];
        else
            levels = IDLE_LEVELS;

        unknowns = unknown_outputs();
        if (reset_seen && unknowns != 0) begin
            reset_unknowns += unknowns;
            fail($sformatf("%0d unknown outputs at clock %0d (%s)", unknowns, clocks, where_in_row()));
        end

        compare_output("px_rst", px_rst, levels[6]);
        compare_output("px_flush", px_flush, levels[5]);
        compare_output("px_tx", px_tx, levels[4]);
        compare_output("az_amp", az_amp, levels[3]);
        compare_output("az_cmp", az_cmp, levels[2]);
        compare_output("ramp_rst", ramp_rst, levels[1]);
        compare_output("valid", valid, levels[0]);
        compare_output("gain", gain, expected_gain);
        compare_output("bias_bypass", bias_bypass, expected_bypass);
    endtask

    // Check the code and flags as the row loads them, and that they hold between loads
    task automatic compare_result();
        real difference;

        if (in_row && row_count == settle + OUT_START) begin
            loads++;
            difference = $itor($signed(code)) - expected_code;
            if (code_checked)
                check(!$isunknown(code) && difference <= 1.0 && difference >= -1.0,
                      $sformatf("%s: code %0d, model %.2f", row_name, $signed(code), expected_code));
            check(over === expected_over, $sformatf("%s: over %b, expected %b", row_name, over, expected_over));
            check(under === expected_under,
                  $sformatf("%s: under %b, expected %b", row_name, under, expected_under));
            $display("  %-36s code %5d  model %8.2f  over %b  under %b  %s", row_name, $signed(code),
                     expected_code, over, under, failures == failures_before_load ? "pass" : "FAIL");
            failures_before_load = failures;
            held_code  = code;
            held_over  = over;
            held_under = under;
        end else begin
            checks++;
            if (code !== held_code || over !== held_over || under !== held_under)
                fail($sformatf("code or flags moved at clock %0d (%s): code %0d over %b under %b",
                               clocks, where_in_row(), $signed(code), over, under));
        end
    endtask

    always @(negedge clk) begin
        clocks++;
        if (clocks > CLOCK_LIMIT) begin
            fail($sformatf("the bench ran past %0d clocks", CLOCK_LIMIT));
            finish_run(1);
        end
        if (checking) begin
            compare_outputs();
            compare_result();
        end
    end

    // Reset levels of every output, checked just after reset is asserted
    task automatic check_reset_levels(input string when);
        int unknowns = unknown_outputs();

        reset_unknowns += unknowns;
        check(unknowns == 0, $sformatf("%0d unknown outputs %s", unknowns, when));
        check({px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, valid} === IDLE_LEVELS
              && gain === 1'b1 && bias_bypass === 1'b1,
              $sformatf("phase outputs not at their reset levels %s", when));
        check(code === '0 && over === 1'b0 && under === 1'b0, $sformatf("code and flags not cleared %s", when));
    endtask

    task automatic apply_reset(input string when);
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check_reset_levels(when);
        held_code  = '0;
        held_over  = 1'b0;
        held_under = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic finish_run(input bit stuck);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (stuck)
            $fatal(1, "column_logic_tb: a row never completed");
        $finish;
    endtask

    // Wait for valid at a level, or end the run when a row never completes
    task automatic wait_for_valid(input logic level, input int limit, input string what);
        int waited = 0;

        while (valid !== level) begin
            @(negedge clk);
            waited++;
            if (waited > limit) begin
                fail($sformatf("%s: valid not %b after %0d clocks", what, level, limit));
                finish_run(1);
            end
        end
    endtask

    // Model predictions
    function automatic real predicted(input real q, input bit high);
        return model.predicted_code(q, high);
    endfunction

    // Find the charge that the model converts to full scale, by bisection
    function automatic real full_scale_charge(input bit high);
        real low = 0.0;
        real high_q = 1e-16;
        real middle;

        for (int n = 0; n < 40 && predicted(high_q, high) < FULL_SCALE; n++)
            high_q *= 2.0;
        if (predicted(high_q, high) < FULL_SCALE)
            return -1.0;
        for (int n = 0; n < 60; n++) begin
            middle = 0.5 * (low + high_q);
            if (predicted(middle, high) < FULL_SCALE)
                low = middle;
            else
                high_q = middle;
        end
        return 0.5 * (low + high_q);
    endfunction

    real q_full_high, q_full_low;

    // Charges of the known rows, in parts of each range's full scale
    real fractions_high [7] = '{0.0, 0.05, 0.25, 0.5, 0.85, 1.0, -0.02};
    real fractions_low [4]  = '{0.0, 0.1, 0.5, 0.9};

    task automatic expect_row(input string name, input real q, input bit high,
                              input bit check_code, input bit over_flag, input bit under_flag);
        row_name       = name;
        charge         = q;
        expected_code  = predicted(q, high);
        code_checked   = check_code;
        expected_over  = over_flag;
        expected_under = under_flag;
    endtask

    // One row from a start pulse, with gain_hi turned over once start is taken
    task automatic run_row(input string name, input real q, input bit high,
                           input bit check_code = 1'b1, input bit over_flag = 1'b0, input bit under_flag = 1'b0);
        int loads_before = loads;

        expect_row(name, q, high, check_code, over_flag, under_flag);
        @(negedge clk);
        gain_hi = high;
        start   = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        gain_hi = !high;
        wait_for_valid(1'b1, GAIN_SETTLE + ROW + ROW_MARGIN, name);
        wait_for_valid(1'b0, ROW_MARGIN, name);
        check(loads == loads_before + 1, $sformatf("%s: %0d code loads, expected 1", name, loads - loads_before));
    endtask

    // Start pulses and range changes inside a row, which the logic must ignore
    task automatic pulse_start_at(input int at);
        while (in_row && row_count != at)
            @(negedge clk);
        gain_hi = 1'b0;
        start   = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        gain_hi = 1'b1;
    endtask

    task automatic start_during_row();
        string name = "start pulses inside a row";
        int    loads_before = loads;
        int    rows_before = rows_started;

        expect_row(name, 0.4 * q_full_high, 1'b1, 1'b1, 1'b0, 1'b0);
        @(negedge clk);
        gain_hi = 1'b1;
        start   = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        pulse_start_at(10);
        pulse_start_at(300);
        pulse_start_at(900);
        wait_for_valid(1'b1, ROW + ROW_MARGIN, name);
        pulse_start_at(OUT_START + 2);
        wait_for_valid(1'b0, ROW_MARGIN, name);
        check(loads == loads_before + 1 && rows_started == rows_before + 1,
              $sformatf("%s: %0d rows and %0d code loads, expected 1", name, rows_started - rows_before,
                        loads - loads_before));
    endtask

    // Wait for the bench's own load of a row's code, which the checker does on the same edge
    task automatic wait_for_load(input int loads_before, input string what);
        int waited = 0;

        while (loads == loads_before) begin
            @(negedge clk);
            waited++;
            if (waited > GAIN_SETTLE + ROW + ROW_MARGIN) begin
                fail($sformatf("%s: no code load", what));
                finish_run(1);
            end
        end
    endtask

    // Start held high: each row follows the last one after a single idle count
    task automatic back_to_back_row(input int n, input real fraction, input bit high);
        expect_row($sformatf("back to back %0d, %0s gain", n, high ? "high" : "low"),
                   fraction * (high ? q_full_high : q_full_low), high, 1'b1, 1'b0, 1'b0);
        gain_hi = high;
    endtask

    task automatic back_to_back();
        int first = rows_started;
        int loads_before;
        int waited;

        back_to_back_row(1, 0.3, 1'b1);
        start = 1'b1;
        for (int n = 1; n <= 5; n++) begin
            loads_before = loads;
            waited = 0;
            while (rows_started < first + n) begin
                @(negedge clk);
                waited++;
                if (waited > GAIN_SETTLE + ROW + ROW_MARGIN) begin
                    fail($sformatf("back to back: row %0d never started", n));
                    finish_run(1);
                end
            end
            if (n == 5)
                start = 1'b0;
            wait_for_valid(1'b1, GAIN_SETTLE + ROW + ROW_MARGIN, row_name);
            wait_for_load(loads_before, row_name);
            check(loads == loads_before + 1, $sformatf("%s: one code load", row_name));
            case (n)
                1: back_to_back_row(2, 0.7, 1'b1);
                2: back_to_back_row(3, 0.5, 1'b0);
                3: back_to_back_row(4, 0.0, 1'b0);
                4: back_to_back_row(5, 0.2, 1'b1);
                default: ;
            endcase
        end
        wait_for_valid(1'b0, ROW_MARGIN, "back to back");
        repeat (2) @(negedge clk);
        check(rows_started == first + 5, $sformatf("back to back: %0d rows, expected 5", rows_started - first));
    endtask

    // Reset asserted between clock edges in the middle of one segment of a row
    task automatic reset_in_segment(input int index, input bit gain_change);
        string name;
        int    counts;
        logic [6:0] levels;
        int    at;

        if (gain_change) begin
            name = "gain settling";
            at   = GAIN_SETTLE / 2;
        end else begin
            segment(index, name, counts, levels);
            at = segment_start[index] + counts / 2;
        end
        expect_row({"reset in ", name}, 0.5 * q_full_high, 1'b1, 1'b0, 1'b0, 1'b0);
        @(negedge clk);
        gain_hi = !gain_change;
        start   = 1'b1;
        @(negedge clk);
        start   = 1'b0;
        while (in_row && row_count != at)
            @(negedge clk);
        apply_reset({"in ", name});
        run_row({"after reset in ", name}, 0.5 * q_full_high, 1'b1);
    endtask

    initial begin
        real   v_az;
        real   shift;
        real   reset_count;

        // Hold reset with every input unknown
        $display("reset at power-up");
        rst_n   = 1'b0;
        start   = 1'bx;
        gain_hi = 1'bx;
        #1;
        reset_seen = 1'b1;
        check_reset_levels("in reset at power-up");
        repeat (3) @(negedge clk);
        checking    = 1'b1;
        start       = 1'b0;
        gain_hi     = 1'b1;
        cmp_unknown = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Turn the model's read noise off, so that a code can be held to 1 count of its prediction
        if (model.noise_fd != 0.0)
            $display("model: read noise %.3g V rms at the floating diffusion turned off", model.noise_fd);
        model.noise_fd = 0.0;

        // Full scale of each range from the model
        q_full_high = full_scale_charge(1'b1);
        q_full_low  = full_scale_charge(1'b0);
        if (q_full_high <= 0.0 || q_full_low <= 0.0) begin
            fail("the model reaches no full-scale code");
            finish_run(1);
        end
        reset_count = model.predicted_reset_count();
        $display("model: full scale %.4g C (high), %.4g C (low), reset crossing at count %.2f",
                 q_full_high, q_full_low, reset_count);
        check(reset_count > 0.0 && reset_count < 63.0, "model's reset crossing inside its window");

        // Known charges in the high range, which reset leaves
        $display("high gain");
        for (int n = 0; n < 7; n++)
            run_row($sformatf("high gain, %.2f of full scale", fractions_high[n]),
                    fractions_high[n] * q_full_high, 1'b1);
        check(!bias_bypass, "bias filter bypass open after the first start");

        // Known charges in the low range, the first one after a range change
        $display("low gain");
        for (int n = 0; n < 4; n++)
            run_row($sformatf("low gain, %.2f of full scale", fractions_low[n]),
                    fractions_low[n] * q_full_low, 1'b0);

        // Range changes in both directions, each followed by a row in the same range
        $display("gain change");
        run_row("high after low", 0.5 * q_full_high, 1'b1);
        run_row("high after high", 0.5 * q_full_high, 1'b1);
        run_row("low after high", 0.5 * q_full_low, 1'b0);
        run_row("low after low", 0.5 * q_full_low, 1'b0);
        run_row("high again", 0.0, 1'b1);

        // Five times full scale: no signal crossing before the ramp ends
        $display("over-exposure");
        run_row("five times full scale", 5.0 * q_full_high, 1'b1, 1'b0, 1'b1, 1'b0);
        run_row("dark after over-exposure", 0.0, 1'b1);

        // Reset crossing pushed out of its window, late and early, by the release step
        $display("reset crossing outside its window");
        v_az = model.v_az;
        shift = WINDOW_SHIFT_COUNTS * model.k_ramp * model.slope * model.period;
        model.v_az = v_az + shift;
        check(model.predicted_reset_count() > 64.0, "model: large v_az moves the reset crossing past its window");
        run_row("reset crossing after its window", 0.0, 1'b1, 1'b0, 1'b0, 1'b1);
        model.v_az = v_az - shift;
        run_row("reset crossing before its window", 0.0, 1'b1, 1'b0, 1'b1, 1'b1);
        model.v_az = v_az;
        run_row("dark after the window tests", 0.0, 1'b1);

        // Comparator still low from the transfer when the signal ramp starts
        $display("stale low at the signal ramp's start");
        fork
            begin
                @(posedge px_tx);
                cmp_low = 1'b1;
                @(negedge ramp_rst);
                repeat (2) @(posedge clk);
                #1 cmp_low = 1'b0;
            end
        join_none
        run_row("comparator low into the signal ramp", 0.0, 1'b1);
        run_row("half scale after that", 0.5 * q_full_high, 1'b1);

        // Starts that the logic must ignore, then back-to-back rows
        $display("start during a row");
        start_during_row();
        $display("back-to-back starts");
        back_to_back();

        // Reset in every segment of a row, in idle, and in gain settling
        $display("reset in each phase");
        for (int index = 0; index < SEGMENTS; index++)
            reset_in_segment(index, 1'b0);
        reset_in_segment(0, 1'b1);
        apply_reset("in idle");
        run_row("first row after reset, low gain", 0.5 * q_full_low, 1'b0);
        run_row("high gain after that", 0.5 * q_full_high, 1'b1);

        $display("logic: %0d rows, %0d checks", rows_started, checks);
        finish_run(0);
    end

endmodule
