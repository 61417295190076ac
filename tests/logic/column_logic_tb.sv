// Column logic testbench

`timescale 1ns / 1ps

module column_logic_tb;

    localparam int FALL_COUNTS = 42;
    localparam int NEVER       = -1;
    localparam int GAIN_SETTLE = 75;
    localparam int FLUSH       = 5;
    localparam int RESET       = 35;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic        gain_hi;
    logic        cmp;
    logic        px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass, valid, over, under;
    logic [11:0] code;

    column_logic #(.FALL_COUNTS(FALL_COUNTS)) dut (
        .clk, .rst_n, .start, .gain_hi, .cmp,
        .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain, .bias_bypass,
        .code, .valid, .over, .under
    );

    always #2 clk = ~clk;

    int rtl_failures   = 0;
    int reset_unknowns = 0;
    int passed         = 0;
    int failed         = 0;
    int cycle          = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            rtl_failures++;
            $display("  FAIL %s", what);
        end
    endtask

    // Behavioural comparator: each ramp crosses a chosen number of clocks after
    // ramp_rst falls, and cmp moves 1 ns after the clock edge like an analog output.
    int  reset_target  = NEVER;
    int  signal_target = NEVER;
    int  ramp_index    = 0;
    int  ramp_number   = 0;
    int  target;
    int  row_ramp;
    bit  ramp_running  = 0;
    bit  checking      = 0;

    always @(posedge clk) begin
        cycle++;
        if (!ramp_rst && !ramp_running) begin
            ramp_running = 1;
            ramp_index   = 0;
            ramp_number++;
        end else if (ramp_rst) begin
            ramp_running = 0;
        end
        if (ramp_running)
            ramp_index++;

        // Ramp 1 falls in auto-zero, 2 is the reset ramp and 3 the signal ramp
        row_ramp = (ramp_number - 1) % 3 + 1;
        target = row_ramp == 2 ? reset_target : signal_target;
        if (ramp_running && row_ramp >= 2) begin
            if (target != NEVER && ramp_index >= target)
                cmp <= #1 1'b0;
        end else if (!(row_ramp == 1 && !az_cmp && reset_target == 0)) begin
            cmp <= #1 1'b1;
        end
    end

    // Hold cmp low from the auto-zero release when the reset ramp must start below the trip point
    always @(negedge az_cmp)
        if (reset_target == 0)
            cmp <= #1 1'b0;

    // Count unknown outputs at every clock once reset has been applied.
    // Icarus miscounts $countones over a concatenation of $isunknown results, so sum them.
    function automatic int unknown_outputs();
        return int'($isunknown(px_rst)) + int'($isunknown(px_flush)) + int'($isunknown(px_tx))
             + int'($isunknown(bias_bypass)) + int'($isunknown(az_amp))
             + int'($isunknown(az_cmp)) + int'($isunknown(ramp_rst)) + int'($isunknown(gain))
             + int'($isunknown(valid)) + int'($isunknown(over)) + int'($isunknown(under))
             + int'($isunknown(code));
    endfunction

    always @(negedge clk)
        if (checking)
            reset_unknowns += unknown_outputs();

    // Record the clock count of every phase edge in a row
    int px_rst_rise, px_rst_fall, px_flush_rise, px_flush_fall, az_amp_fall, az_cmp_fall, px_tx_rise, px_tx_fall;
    int az_amp_rise, az_cmp_rise;
    int valid_rise, valid_fall;
    logic gain_at_reset;
    int ramp_fall[3];
    int ramp_rise[3];
    int ramp_falls, ramp_rises;
    bit code_moved_while_valid;
    logic px_rst_last, px_flush_last, px_tx_last, az_amp_last, az_cmp_last, ramp_rst_last, valid_last;
    logic [11:0] code_last;

    always @(negedge clk) begin
        if (px_rst && !px_rst_last) begin
            px_rst_rise   = cycle;
            gain_at_reset = gain;
        end
        if (!px_rst && px_rst_last) px_rst_fall = cycle;
        if (px_flush && !px_flush_last) px_flush_rise = cycle;
        if (!px_flush && px_flush_last) px_flush_fall = cycle;
        if (az_amp && !az_amp_last) az_amp_rise = cycle;
        if (az_cmp && !az_cmp_last) az_cmp_rise = cycle;
        if (!az_amp && az_amp_last) az_amp_fall = cycle;
        if (!az_cmp && az_cmp_last) az_cmp_fall = cycle;
        if (px_tx && !px_tx_last) px_tx_rise = cycle;
        if (!px_tx && px_tx_last) px_tx_fall = cycle;
        if (valid && !valid_last) valid_rise = cycle;
        if (!valid && valid_last) valid_fall = cycle;
        if (!ramp_rst && ramp_rst_last && ramp_falls < 3) begin
            ramp_fall[ramp_falls] = cycle;
            ramp_falls++;
        end
        if (ramp_rst && !ramp_rst_last && ramp_rises < 3) begin
            ramp_rise[ramp_rises] = cycle;
            ramp_rises++;
        end
        if (valid && valid_last && code !== code_last) code_moved_while_valid = 1;
        {px_rst_last, px_flush_last, px_tx_last, az_amp_last, az_cmp_last, ramp_rst_last, valid_last} =
            {px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, valid};
        code_last = code;
    end

    // Run one row and wait for it to end. A row whose range differs from the
    // latched one begins with the gain settling phase.
    task automatic run_row(input int reset_at, input int signal_at, input bit gain_at_start);
        int start_cycle;
        int settle;

        reset_target  = reset_at;
        signal_target = signal_at;
        ramp_number   = 0;
        ramp_falls    = 0;
        ramp_rises    = 0;
        code_moved_while_valid = 0;
        px_rst_rise = -1;
        px_rst_fall = -1;
        px_flush_rise = -1;
        px_flush_fall = -1;
        az_amp_rise = -1;
        az_cmp_rise = -1;
        az_amp_fall = -1;
        az_cmp_fall = -1;
        px_tx_rise  = -1;
        px_tx_fall  = -1;
        valid_rise  = -1;
        valid_fall  = -1;

        @(negedge clk);
        settle  = gain_at_start != gain ? GAIN_SETTLE : 0;
        gain_hi = gain_at_start;
        start   = 1'b1;
        start_cycle = cycle;
        @(negedge clk);
        start   = 1'b0;
        gain_hi = !gain_at_start;

        wait (valid_fall != -1);
        @(negedge clk);
        check(px_rst_rise == start_cycle + 1 + settle,
              $sformatf("RESET begins %0d clocks after start", 1 + settle));
        check(gain_at_reset == gain_at_start, "gain switched before the pixel reset");
        check(az_amp_rise == valid_fall && az_cmp_rise == valid_fall,
              "amplifier and comparator held in auto-zero from start to their release");
    endtask

    task automatic check_phases();
        check(px_rst_fall - px_rst_rise == RESET, $sformatf("px_rst high %0d counts", RESET));
        check(px_flush_rise == px_rst_rise, "px_flush rises with px_rst");
        check(px_flush_fall - px_flush_rise == FLUSH, $sformatf("px_flush high %0d counts", FLUSH));
        check(ramp_fall[0] - px_rst_fall == 50, "ramp released 50 counts after px_rst falls");
        check(az_cmp_fall - ramp_fall[0] == FALL_COUNTS, "az_cmp released after the auto-zero fall");
        check(az_cmp_fall - px_rst_fall == 50 + FALL_COUNTS, "px_rst falls 50 counts plus the fall before az_cmp");
        check(ramp_rise[0] - az_cmp_fall == 2, "ramp returns 2 counts after az_cmp");
        check(az_amp_fall - az_cmp_fall == 55, "az_amp released 53 counts after the ramp's return");
        check(ramp_fall[1] - az_cmp_fall == 65, "reset ramp starts after the 65-count release");
        check(ramp_rise[1] - ramp_fall[1] == 64, "reset ramp lasts 64 counts");
        check(px_tx_rise - ramp_rise[1] == 10, "px_tx rises 10 counts into transfer");
        check(px_tx_fall - px_tx_rise == 50, "px_tx high 50 counts");
        check(ramp_fall[2] - ramp_rise[1] == 150, "transfer lasts 150 counts");
        check(ramp_rise[2] - ramp_fall[2] == 1088, "signal ramp lasts 1088 counts");
        check(valid_rise == ramp_rise[2], "valid rises as the signal ramp ends");
        check(valid_fall - valid_rise == 5, "valid high 5 counts");
        check(!code_moved_while_valid, "code held while valid");
        check(az_amp && az_cmp && ramp_rst && !px_rst && !px_flush && !px_tx, "idle levels after the row");
    endtask

    task automatic conversion(input string name, input int reset_at, input int signal_at,
                              input int expected_code, input bit expected_over, input bit expected_under,
                              input bit check_code, input bit range = 1'b1);
        int failed_before = failed;

        run_row(reset_at, signal_at, range);
        check_phases();
        if (check_code)
            check($signed(code) == expected_code,
                  $sformatf("%s: code %0d, expected %0d", name, $signed(code), expected_code));
        check(over == expected_over, $sformatf("%s: over %0b, expected %0b", name, over, expected_over));
        check(under == expected_under, $sformatf("%s: under %0b, expected %0b", name, under, expected_under));
        $display("%-34s code %5d over %0b under %0b  %s", name, $signed(code), over, under,
                 failed == failed_before ? "pass" : "FAIL");
    endtask

    // Hold start high over two rows and check that the second follows the first at once
    task automatic back_to_back();
        int first_valid, second_valid;
        logic [11:0] first_code;

        reset_target  = 30;
        signal_target = 430;
        ramp_number   = 0;
        @(negedge clk);
        gain_hi = 1'b1;
        start   = 1'b1;
        @(posedge valid);
        first_valid = cycle;
        first_code  = code;
        @(posedge valid);
        second_valid = cycle;
        @(negedge clk);
        start = 1'b0;
        check(second_valid - first_valid == RESET + 1465, "second row starts one clock after the first ends");
        check($signed(first_code) == 400 && $signed(code) == 400,
              $sformatf("back-to-back codes %0d and %0d, expected 400", $signed(first_code), $signed(code)));
        wait (!valid);
        repeat (2) @(negedge clk);
    endtask

    initial begin
        // Apply reset with every input unknown
        $display("reset test");
        rst_n   = 1'b0;
        start   = 1'bx;
        gain_hi = 1'bx;
        cmp     = 1'bx;
        #1;
        checking = 1;
        reset_unknowns += unknown_outputs();
        check(az_amp && az_cmp && ramp_rst && !px_rst && !px_flush && !px_tx && !valid && code == 0
              && gain && bias_bypass, "idle levels in reset");
        repeat (3) @(negedge clk);
        start   = 1'b0;
        gain_hi = 1'b0;
        cmp     = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        $display("  unknown outputs so far: %0d", reset_unknowns);

        // Crossings at known counts, both signs of the result. The first row
        // after reset is in the high range, which reset leaves, so it has no
        // gain settling phase.
        conversion("mid scale", 30, 530, 500, 0, 0, 1);
        check(!bias_bypass, "bias filter bypass open after the first start");
        conversion("negative code", 40, 25, -15, 0, 0, 1);
        conversion("dark", 30, 30, 0, 0, 0, 1);
        conversion("near full scale", 30, 1080, 1050, 0, 0, 1);
        conversion("latest reset crossing", 61, 561, 500, 0, 0, 1);

        // Missing crossings
        conversion("no reset crossing", NEVER, 300, 0, 0, 1, 0);
        conversion("cmp low at reset ramp start", 0, 300, 0, 0, 1, 0);
        conversion("reset crossing after its window", 62, 300, 0, 0, 1, 0);
        conversion("no signal crossing", 30, NEVER, 0, 1, 0, 0);

        // Gain is taken at start and ignores later changes
        $display("gain latch");
        run_row(30, 100, 1'b1);
        check(gain == 1'b1, "gain high latched");
        run_row(30, 100, 1'b0);
        check(gain == 1'b0, "gain low latched");

        // Range changes in both directions, each followed by a row in the same range
        $display("gain change");
        conversion("high after low", 33, 533, 500, 0, 0, 1, 1'b1);
        conversion("high after high", 33, 533, 500, 0, 0, 1, 1'b1);
        conversion("low after high", 35, 235, 200, 0, 0, 1, 1'b0);
        conversion("low after low", 35, 235, 200, 0, 0, 1, 1'b0);
        conversion("high again", 30, 30, 0, 0, 0, 1, 1'b1);

        // Back-to-back starts: start held high runs one row after another
        $display("back-to-back starts");
        back_to_back();

        // Reset in the middle of a signal ramp
        $display("reset during a row");
        reset_target  = 30;
        signal_target = NEVER;
        ramp_number   = 0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (600) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(az_amp && az_cmp && ramp_rst && !px_rst && !px_flush && !px_tx && !valid && code == 0
              && !over && !under && gain && bias_bypass, "idle levels after reset in a row");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // First row after reset in the low range, which differs from the reset range
        $display("first row after reset");
        conversion("low range first", 30, 330, 300, 0, 0, 1, 1'b0);
        check(!bias_bypass, "bias filter bypass open after the first start");

        $display("rtl_failures = %0d", rtl_failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (reset_unknowns != 0)
            failed++;
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "column logic bench failed");
        $finish;
    end

endmodule
