// Column logic under d_cosim

`timescale 1ps / 1ps

module column_cosim (
    input  logic [3:0]  in,
    output logic [22:0] out
);

    // d_cosim takes the first node of each list as the top bit:
    // in  = [rst_n start gain_hi cmp]
    // out = [px_rst px_flush px_tx az_amp az_cmp ramp_rst gain bias_bypass valid over under code11 .. code0]
    logic        clk = 1'b0;
    logic        px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass, valid, over, under;
    logic [11:0] code;

    // 250 MHz counter clock, kept out of the analog solver
    always #2000 clk = ~clk;

    column_logic logic_core (
        .clk      (clk),
        .rst_n    (in[3]),
        .start    (in[2]),
        .gain_hi  (in[1]),
        .cmp      (in[0]),
        .px_rst   (px_rst),
        .px_flush (px_flush),
        .px_tx    (px_tx),
        .az_amp   (az_amp),
        .az_cmp   (az_cmp),
        .ramp_rst (ramp_rst),
        .gain     (gain),
        .bias_bypass (bias_bypass),
        .code     (code),
        .valid    (valid),
        .over     (over),
        .under    (under)
    );

    assign out = {px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass, valid, over, under, code};

    // Report the reset count, which the code alone does not show
    always @(posedge px_tx)
        $display("reset_count = %0d", -$signed(logic_core.counter));

    // Report each row's count at its signal crossing, because a transistor run
    // ends soon after it and never reaches valid.
    always @(posedge clk)
        if (logic_core.phase == logic_core.SIGNAL_RAMP && !logic_core.stopped && !logic_core.cmp_sync
            && logic_core.armed)
            $display("row_code = %0d row_under = %0d", $signed(logic_core.counter), logic_core.under_seen);

endmodule
