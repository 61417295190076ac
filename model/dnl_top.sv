// Code-density run of the model with the logic

`timescale 1ns / 1ps

module dnl_top (
    input logic clk
);

    localparam int CODES = 1024;
    localparam int RESET_CLOCKS = 4;

    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        gain_hi = 1'b1;
    real         charge = 0.0;
    logic        cmp;
    logic        px_rst, px_flush, px_tx, az_amp, az_cmp, ramp_rst, gain, bias_bypass;
    logic [11:0] code;
    logic        valid, over, under;

    column_logic logic_core (
        .clk, .rst_n, .start, .gain_hi, .cmp,
        .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain, .bias_bypass,
        .code, .valid, .over, .under
    );

    column_model model (
        .clk, .charge, .px_rst, .px_flush, .px_tx, .az_amp, .az_cmp, .ramp_rst, .gain, .cmp
    );

    int    hits [CODES];
    int    conversions = 262144;
    int    converted = 0;
    int    below = 0;
    int    above = 0;
    int    flagged = 0;
    int    clocks = 0;
    bit    valid_last = 1'b0;
    real   q_first, q_last, q_step;
    string histogram_file;

    // Charge at which the model's code reaches a level, by bisection over a bracket
    function automatic real charge_for(input real level, input real low, input real high);
        real middle;
        for (int n = 0; n < 80; n++) begin
            middle = 0.5 * (low + high);
            if (model.predicted_code(middle, 1'b1) < level)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Bracket of charges around the range, from the model's high-gain code per coulomb
    function automatic real charge_scale();
        real per_coulomb;
        per_coulomb = (model.predicted_code(1e-15, 1'b1) - model.predicted_code(0.0, 1'b1)) / 1e-15;
        if (!(per_coulomb > 0.0))
            $fatal(1, "dnl_top: the model's high-gain code does not rise with charge");
        return CODES / per_coulomb;
    endfunction

    initial begin
        for (int n = 0; n < CODES; n++)
            hits[n] = 0;
        void'($value$plusargs("conversions=%d", conversions));
        if (!$value$plusargs("histogram=%s", histogram_file))
            histogram_file = "histogram.txt";
        if (conversions < CODES)
            $fatal(1, "dnl_top: %0d conversions are fewer than the %0d codes", conversions, CODES);
    end

    task automatic write_histogram();
        integer handle;
        handle = $fopen(histogram_file, "w");
        if (handle == 0)
            $fatal(1, "dnl_top: cannot write %s", histogram_file);
        $fwrite(handle, "# Code-density histogram of the model with the logic, written by model/dnl_top.sv\n");
        $fwrite(handle, "# %0d high-gain conversions of a linear charge ramp from %.6e to %.6e C;\n",
                conversions, q_first, q_last);
        $fwrite(handle, "# codes below 0 are counted in code 0 and codes above %0d in code %0d\n",
                CODES - 1, CODES - 1);
        $fwrite(handle, "# code hits\n");
        for (int n = 0; n < CODES; n++)
            $fwrite(handle, "%0d %0d\n", n, hits[n]);
        $fclose(handle);
    endtask

    // The ramp runs from half a code below code 0 to half a code above the
    // last code in equal charge steps. Rows follow each other with start held
    // high, and the next row's charge is set while this row's code is out,
    // long before its transfer.
    always @(negedge clk) begin
        real scale;
        int  value;

        clocks++;
        if (clocks == RESET_CLOCKS) begin
            rst_n = 1'b1;
            scale = charge_scale();
            q_first = charge_for(-0.5, -scale, 2.0 * scale);
            q_last = charge_for(CODES - 0.5, -scale, 2.0 * scale);
            q_step = (q_last - q_first) / conversions;
            if (!(q_last > q_first) || model.predicted_code(q_first, 1'b1) > -0.499
                || model.predicted_code(q_last, 1'b1) < CODES - 0.501)
                $fatal(1, "dnl_top: no charge ramp spans the codes (from %g to %g C)", q_first, q_last);
            $display("dnl: %0d conversions from %.4e to %.4e C, model noise %.3g V turned off",
                     conversions, q_first, q_last, model.noise_fd);
            model.noise_fd = 0.0;
            charge = q_first + 0.5 * q_step;
            start = 1'b1;
        end

        if (valid && !valid_last) begin
            value = int'($signed(code));
            if (over || under)
                flagged++;
            if (value < 0) begin
                below++;
                value = 0;
            end else if (value > CODES - 1) begin
                above++;
                value = CODES - 1;
            end
            hits[value]++;
            converted++;
            charge = q_first + (converted + 0.5) * q_step;
            if (converted % 32768 == 0)
                $display("dnl: %0d conversions", converted);
            if (converted == conversions) begin
                $display("dnl: %0d codes below 0, %0d above %0d, %0d with over or under", below, above,
                         CODES - 1, flagged);
                write_histogram();
                $finish;
            end
        end
        valid_last = valid;
    end

endmodule
