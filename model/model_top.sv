// Column model with the logic

`timescale 1ns / 1ps

module model_top;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        gain_hi = 1'b1;
    real         charge = 0.0;
    logic        cmp;
    logic        px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass;
    logic [11:0] code;
    logic        valid, over, under;

    string  rows_file;
    integer row_counts;
    integer reset_count;

    // 250 MHz counter clock
    always #2 clk = ~clk;

    column_logic logic_core (
        .clk, .rst_n, .start, .gain_hi, .cmp,
        .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain, .bias_bypass,
        .code, .valid, .over, .under
    );

    column_model model (
        .clk, .charge, .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain, .cmp
    );

    // Keep the reset count, which the code alone does not show
    always @(posedge px_tx)
        reset_count = -$signed(logic_core.counter);

    // Run the rows of the list, one "high|low charge" pair a line, a row every row_counts counts
    initial begin
        integer handle, fields, row, waited;
        string  line, range_name;
        real    row_charge;

        if (!$value$plusargs("rows=%s", rows_file))
            $fatal(1, "model_top: no +rows=PATH");
        if (!$value$plusargs("row_counts=%d", row_counts))
            row_counts = 1500;
        handle = $fopen(rows_file, "r");
        if (handle == 0)
            $fatal(1, "model_top: cannot open %s", rows_file);

        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        row = 0;
        while ($fgets(line, handle) != 0) begin
            range_name = "";
            fields = $sscanf(line, "%s %f", range_name, row_charge);
            if (fields <= 0 || range_name == "")
                continue;
            if (fields != 2 || (range_name != "high" && range_name != "low"))
                $fatal(1, "model_top: %s: garbled row '%s'", rows_file, line);
            row++;

            // start the row with a 10-count pulse, as the decks do
            @(negedge clk);
            charge = row_charge;
            gain_hi = range_name == "high";
            start = 1'b1;
            repeat (10) @(negedge clk);
            start = 1'b0;
            waited = 10;
            while (!valid) begin
                @(negedge clk);
                waited++;
                if (waited > 2 * row_counts)
                    $fatal(1, "model_top: row %0d gave no valid within %0d counts", row, 2 * row_counts);
            end
            $display("row %0d range %s charge %g code %0d over %0d under %0d reset_count %0d reset_crossing %.6f signal_crossing %.6f predicted_code %.6f predicted_reset_count %.6f fd %.9g col %.9g",
                     row, range_name, row_charge, $signed(code), over, under, reset_count,
                     model.reset_crossing, model.signal_crossing,
                     model.predicted_code(row_charge, range_name == "high"), model.predicted_reset_count(),
                     model.fd, model.col);
            while (valid) begin
                @(negedge clk);
                waited++;
            end
            while (waited < row_counts) begin
                @(negedge clk);
                waited++;
            end
        end
        $fclose(handle);
        $display("rows %0d", row);
        $finish;
    end

endmodule
