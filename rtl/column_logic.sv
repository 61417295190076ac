// Column conversion control

module column_logic #(
    parameter int FALL_COUNTS = 42
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        gain_hi,
    input  logic        cmp,
    output logic        px_rst,
    output logic        px_flush,
    output logic        px_tx,
    output logic        az_amp,
    output logic        az_cmp,
    output logic        ramp_rst,
    output logic        gain,
    output logic        bias_bypass,
    output logic [11:0] code,
    output logic        valid,
    output logic        over,
    output logic        under
);

    // Phase lengths in clock counts. The pixel reset starts with its drain
    // pulled low for FLUSH_COUNTS, so that fd resets from the same level
    // whatever the previous row left. The flush is short and the reset long,
    // because fd follows the column line through the follower's gate while
    // it recharges, and the line needs time to come back from a bright row.
    // rst feeds through to fd, so the line then settles for 200 ns with the
    // amplifier in reset. The ramp then falls while the comparator is in
    // auto-zero. The comparator is released first and the ramp returns 8 ns
    // later, both while the amplifier is still in reset: the ramp's fall
    // drives x, out and g, and through Cin the column line, and its return
    // steps them, so the line has 212 ns to settle from both before the
    // amplifier samples it, 40 ns before the reset ramp. The code is out in
    // 5 counts.
    localparam int GAIN_SETTLE_COUNTS = 75;
    localparam int RESET_COUNTS       = 35;
    localparam int SETTLE_COUNTS      = 50;
    localparam int RELEASE_COUNTS     = 65;
    localparam int RESET_RAMP_COUNTS  = 64;
    localparam int TRANSFER_COUNTS    = 150;
    localparam int SIGNAL_RAMP_COUNTS = 1088;
    localparam int OUT_COUNTS         = 5;

    // Release and transfer timing within their phases: the comparator is
    // released as the release phase starts, the ramp returns 2 counts and
    // the amplifier is released 55 counts into it.
    localparam int FLUSH_COUNTS   = 5;
    localparam int RAMP_RETURN    = 2;
    localparam int AZ_AMP_RELEASE = 55;
    localparam int TX_START       = 10;
    localparam int TX_COUNTS      = 50;

    typedef enum logic [3:0] {
        IDLE,
        GAIN_SETTLE,
        RESET,
        SETTLE,
        AZ_FALL,
        RELEASE,
        RESET_RAMP,
        TRANSFER,
        SIGNAL_RAMP,
        OUT
    } phase_t;

    phase_t      phase, phase_next;
    logic [10:0] count, count_next;

    logic        cmp_meta, cmp_sync;
    logic [11:0] counter, counter_next;
    logic        ramp_phase, counting, last;
    logic        held_next;
    logic        stopped;
    logic        armed, seen_high;
    logic        under_seen;

    function automatic logic [10:0] last_count(phase_t p);
        case (p)
            GAIN_SETTLE: return 11'(GAIN_SETTLE_COUNTS - 1);
            RESET:       return 11'(RESET_COUNTS - 1);
            SETTLE:      return 11'(SETTLE_COUNTS - 1);
            AZ_FALL:     return 11'(FALL_COUNTS - 1);
            RELEASE:     return 11'(RELEASE_COUNTS - 1);
            RESET_RAMP:  return 11'(RESET_RAMP_COUNTS - 1);
            TRANSFER:    return 11'(TRANSFER_COUNTS - 1);
            SIGNAL_RAMP: return 11'(SIGNAL_RAMP_COUNTS - 1);
            OUT:         return 11'(OUT_COUNTS - 1);
            default:     return 11'd0;
        endcase
    endfunction

    function automatic phase_t following(phase_t p);
        case (p)
            GAIN_SETTLE: return RESET;
            RESET:       return SETTLE;
            SETTLE:      return AZ_FALL;
            AZ_FALL:     return RELEASE;
            RELEASE:     return RESET_RAMP;
            RESET_RAMP:  return TRANSFER;
            TRANSFER:    return SIGNAL_RAMP;
            SIGNAL_RAMP: return OUT;
            default:     return IDLE;
        endcase
    endfunction

    // Sequence through the row
    always_comb begin
        phase_next = phase;
        count_next = count + 11'd1;
        if (phase == IDLE) begin
            count_next = '0;
            if (start && gain_hi != gain)
                phase_next = GAIN_SETTLE;
            else if (start)
                phase_next = RESET;
        end else if (count == last_count(phase)) begin
            phase_next = following(phase);
            count_next = '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end
    end

    // Register the phase outputs from the next phase and count, so that they
    // change on the same edge as the phase and never glitch.
    assign held_next = phase_next == IDLE || phase_next == GAIN_SETTLE || phase_next == RESET
                       || phase_next == SETTLE || phase_next == AZ_FALL;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            px_rst   <= 1'b0;
            px_flush <= 1'b0;
            px_tx    <= 1'b0;
            az_amp   <= 1'b1;
            az_cmp   <= 1'b1;
            ramp_rst <= 1'b1;
            valid    <= 1'b0;
        end else begin
            px_rst   <= phase_next == RESET;
            px_flush <= phase_next == RESET && count_next < 11'(FLUSH_COUNTS);
            px_tx    <= phase_next == TRANSFER && count_next >= 11'(TX_START)
                        && count_next < 11'(TX_START + TX_COUNTS);
            az_amp   <= held_next || (phase_next == RELEASE && count_next < 11'(AZ_AMP_RELEASE));
            az_cmp   <= held_next;
            ramp_rst <= !(phase_next == AZ_FALL || phase_next == RESET_RAMP || phase_next == SIGNAL_RAMP
                          || (phase_next == RELEASE && count_next < 11'(RAMP_RETURN)));
            valid    <= phase_next == OUT;
        end
    end

    // Synchronize the comparator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // Count down on the reset ramp and up on the signal ramp until the first low.
    // The transfer pulls x below its trip in every row, and a column whose
    // reset crossing comes early can still hold cmp low when the signal ramp
    // starts. The signal ramp therefore counts from its start and stops only
    // at a low after a high, so that such a stale low is not taken for the
    // crossing.
    assign ramp_phase = phase == RESET_RAMP || phase == SIGNAL_RAMP;
    assign armed      = phase == RESET_RAMP || seen_high;
    assign counting   = ramp_phase && !stopped && (cmp_sync || !armed);
    assign last       = count == last_count(phase);

    always_comb begin
        counter_next = counter;
        if (counting)
            counter_next = phase == RESET_RAMP ? counter - 12'd1 : counter + 12'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counter    <= '0;
            stopped    <= 1'b0;
            seen_high  <= 1'b0;
            under_seen <= 1'b0;
        end else if (phase == IDLE && start) begin
            counter    <= '0;
            stopped    <= 1'b0;
            seen_high  <= 1'b0;
            under_seen <= 1'b0;
        end else if (ramp_phase) begin
            counter <= counter_next;
            if (!cmp_sync && armed)
                stopped <= 1'b1;
            if (cmp_sync)
                seen_high <= 1'b1;
            if (phase == RESET_RAMP && ((count == '0 && !cmp_sync) || (last && counting)))
                under_seen <= 1'b1;

            // Rearm for the signal ramp
            if (last) begin
                stopped   <= 1'b0;
                seen_high <= 1'b0;
            end
        end
    end

    // Latch the gain range at start. A row whose range differs from the
    // switches' present one begins with GAIN_SETTLE, because the switches'
    // step drives the comparator's auto-zero loop, which needs about 75
    // counts at ss_hot. Reset leaves the high range, which most frames use.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain <= 1'b1;
        else if (phase == IDLE && start)
            gain <= gain_hi;
    end

    // Bypass the bias filters from reset to the first start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bias_bypass <= 1'b1;
        else if (phase == IDLE && start)
            bias_bypass <= 1'b0;
    end

    // Hold the result from the end of the signal ramp to the next one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            over  <= 1'b0;
            under <= 1'b0;
        end else if (phase == SIGNAL_RAMP && last) begin
            code  <= counter_next;
            over  <= counting;
            under <= under_seen;
        end
    end

endmodule
