// Column real-number model

`timescale 1ns / 1ps

module column_model (
    input  logic clk,
    input  real  charge,
    input  logic px_rst,
    input  logic px_flush,
    input  logic px_tx,
    input  logic az_amp,
    input  logic az_cmp,
    input  logic ramp_rst,
    input  logic gain,
    output logic cmp
);

    // Parameters, SI units, from the fit's file
    real c_fd, dv_tx;
    real a_sf_high, b_sf_high, a_sf_low, b_sf_low;
    real g_high, g_low, v_clamp;
    real k_out, k_ramp, v_az;
    real slope, c_ramp, t0, t_d;
    real dark_offset, period, noise_fd;

    // Observable state; a ramp without a crossing leaves its crossing at -1
    real x;
    real reset_crossing, signal_crossing;
    real fd, col, out;

    localparam int PARAMETER_COUNT = 19;
    localparam int HISTORY = 8;
    localparam int SYNC_STAGES = 2;

    string  parameter_file;
    integer seed_value;
    logic [31:0] noise_state;

    // Edge count and the edges of the last phase changes
    longint edge_index;
    longint ramp_fall_edge, ramp_rise_edge, cmp_release_edge;
    logic   ramp_low, cmp_held, amp_held;
    integer ramp_number;
    integer fall_counts;
    logic   crossed;
    real    col_sample, out_reference, ramp_reference, release_step, dark_step;

    // Levels of x without the ramp, and the auto-zero state, as they changed
    real    history_time [HISTORY];
    real    history_level [HISTORY];
    logic   history_held [HISTORY];
    integer history_count;

    logic last_px_rst, last_px_tx, last_az_amp, last_az_cmp, last_ramp_rst;

    // Read the parameter file
    function automatic bit is_number(input string text);
        byte c;
        bit  good;
        good = text.len() > 0;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (!((c >= "0" && c <= "9") || c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
                good = 0;
        end
        return good;
    endfunction

    function automatic string slot_name(input int slot);
        case (slot)
            0: return "c_fd";       1: return "dv_tx";      2: return "a_sf_high";
            3: return "b_sf_high";  4: return "a_sf_low";   5: return "b_sf_low";
            6: return "g_high";     7: return "g_low";      8: return "v_clamp";
            9: return "k_out";      10: return "k_ramp";    11: return "v_az";
            12: return "slope";     13: return "c_ramp";    14: return "t0";
            15: return "t_d";       16: return "dark_offset"; 17: return "period";
            default: return "noise_fd";
        endcase
    endfunction

    // String case labels are compared as vectors in Icarus, so names are looked up by slot
    function automatic int parameter_slot(input string name);
        for (int slot = 0; slot < PARAMETER_COUNT; slot++)
            if (slot_name(slot) == name)
                return slot;
        return -1;
    endfunction

    task automatic set_parameter(input int slot, input real value);
        case (slot)
            0: c_fd = value;        1: dv_tx = value;       2: a_sf_high = value;
            3: b_sf_high = value;   4: a_sf_low = value;    5: b_sf_low = value;
            6: g_high = value;      7: g_low = value;       8: v_clamp = value;
            9: k_out = value;       10: k_ramp = value;     11: v_az = value;
            12: slope = value;      13: c_ramp = value;     14: t0 = value;
            15: t_d = value;        16: dark_offset = value; 17: period = value;
            default: noise_fd = value;
        endcase
    endtask

    task automatic read_parameters(input string path);
        integer handle, fields, slot, line_number, cut;
        string  line, name, text, rest;
        real    value;
        logic [PARAMETER_COUNT-1:0] seen;

        seen = '0;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "column_model: cannot open the parameter file %s", path);
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;

            // drop the comment
            cut = -1;
            for (int i = 0; i < line.len() && cut < 0; i++)
                if (line[i] == "#")
                    cut = i;
            if (cut == 0)
                line = "";
            else if (cut > 0)
                line = line.substr(0, cut - 1);

            name = "";
            text = "";
            rest = "";
            // Check the fields, not the count, which is -1 in one simulator when a conversion meets the line's end
            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (name == "")
                continue;
            if (text == "" || rest != "")
                $fatal(1, "column_model: %s line %0d: expected a name and a value", path, line_number);
            slot = parameter_slot(name);
            if (slot < 0)
                $fatal(1, "column_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[slot])
                $fatal(1, "column_model: %s line %0d: %s is given twice", path, line_number, name);
            if (!is_number(text))
                $fatal(1, "column_model: %s line %0d: '%s' is not a number", path, line_number, text);
            fields = $sscanf(text, "%f", value);
            if (fields != 1)
                $fatal(1, "column_model: %s line %0d: '%s' is not a number", path, line_number, text);
            set_parameter(slot, value);
            seen[slot] = 1'b1;
        end
        $fclose(handle);

        for (int missing = 0; missing < PARAMETER_COUNT; missing++)
            if (!seen[missing])
                $fatal(1, "column_model: %s line %0d: no value for %s", path, line_number, slot_name(missing));
        if (!(period > 0.0) || !(c_fd > 0.0) || !(k_ramp > 0.0) || !(slope > 0.0))
            $fatal(1, "column_model: %s: period, c_fd, k_ramp and slope must be positive", path);
    endtask

    // Draw a unit Gaussian from a seeded xorshift
    function automatic real uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Block equations
    function automatic real pixel_step(input real q);
        return -(q / c_fd) + dv_tx;
    endfunction

    function automatic real follower(input real dv_fd, input bit high);
        if (high)
            return a_sf_high * dv_fd + b_sf_high * dv_fd * dv_fd;
        return a_sf_low * dv_fd + b_sf_low * dv_fd * dv_fd;
    endfunction

    function automatic real amplifier(input real dv_col, input bit high);
        real dv_out;
        dv_out = -(high ? g_high : g_low) * dv_col;
        return dv_out < v_clamp ? dv_out : v_clamp;
    endfunction

    // Ramp at a time after its start delay, 0 V before it
    function automatic real ramp_shape(input real elapsed);
        if (elapsed <= 0.0)
            return 0.0;
        return -slope * elapsed + c_ramp * elapsed * elapsed;
    endfunction

    // Time after the start delay at which the ramp has fallen by depth volts
    function automatic real ramp_time(input real depth);
        real discriminant;
        if (depth <= 0.0)
            return 0.0;
        if (c_ramp == 0.0)
            return depth / slope;
        discriminant = slope * slope - 4.0 * c_ramp * depth;
        if (discriminant < 0.0)
            return slope / (2.0 * c_ramp);
        return 2.0 * depth / (slope + $sqrt(discriminant));
    endfunction

    // Crossing in counts from the ramp's start edge, for x's level before the ramp
    function automatic real crossing_counts(input real level);
        return (t0 + ramp_time(level / k_ramp) + t_d) / period;
    endfunction

    function automatic real ramp_at(input real time_s);
        real start;
        start = real'(ramp_fall_edge) * period + t0;
        if (ramp_fall_edge < 0 || time_s <= start)
            return 0.0;
        if (!ramp_low && ramp_rise_edge > ramp_fall_edge && time_s >= real'(ramp_rise_edge) * period + t0)
            return 0.0;
        return ramp_shape(time_s - start);
    endfunction

    // x's level before the reset ramp: the auto-zero fall's return and the release step
    function automatic real reset_level();
        real released;
        released = real'(fall_counts) * period - t0;
        return -k_ramp * ramp_shape(released) + v_az;
    endfunction

    function automatic real predicted_code(input real q, input bit high);
        real level, signal_level;
        level = reset_level();
        signal_level = level + k_out * amplifier(follower(pixel_step(q), high), high)
                       + dark_offset * k_ramp * slope * period;
        return crossing_counts(signal_level) - crossing_counts(level);
    endfunction

    // The counter holds the floor of this count: the crossing plus the synchronizer's stages
    function automatic real predicted_reset_count();
        return crossing_counts(reset_level()) + real'(SYNC_STAGES);
    endfunction

    // Record a change of x's level without the ramp
    function automatic real static_level();
        return k_out * (out - out_reference) + release_step + dark_step;
    endfunction

    task automatic record(input real time_s);
        for (int i = HISTORY - 1; i > 0; i--) begin
            history_time[i]  = history_time[i - 1];
            history_level[i] = history_level[i - 1];
            history_held[i]  = history_held[i - 1];
        end
        history_time[0]  = time_s;
        history_level[0] = static_level();
        history_held[0]  = cmp_held;
        if (history_count < HISTORY)
            history_count++;
    endtask

    function automatic int history_entry(input real time_s);
        int entry;
        entry = 0;
        while (entry < history_count - 1 && history_time[entry] > time_s)
            entry++;
        return entry;
    endfunction

    // x's level before the ramp moves, at a time
    function automatic real level_at(input real time_s);
        return history_level[history_entry(time_s)] - k_ramp * ramp_reference;
    endfunction

    function automatic bit held_at(input real time_s);
        return history_held[history_entry(time_s)];
    endfunction

    initial begin
        if (!$value$plusargs("model_params=%s", parameter_file))
            parameter_file = "model.params";
        if (!$value$plusargs("model_seed=%d", seed_value))
            seed_value = 1;
        read_parameters(parameter_file);
        noise_state = 32'(seed_value) ^ 32'h9e3779b9;
        if (noise_state == 0)
            noise_state = 32'h1;

        edge_index = 0;
        ramp_fall_edge = -1;
        ramp_rise_edge = -1;
        cmp_release_edge = -1;
        ramp_low = 0;
        cmp_held = 1;
        amp_held = 1;
        ramp_number = 0;
        fall_counts = 42;
        crossed = 0;
        fd = 0.0;
        col = 0.0;
        out = 0.0;
        col_sample = 0.0;
        out_reference = 0.0;
        ramp_reference = 0.0;
        release_step = 0.0;
        dark_step = 0.0;
        x = 0.0;
        reset_crossing = 0.0;
        signal_crossing = 0.0;
        history_count = 0;
        record(0.0);
        last_px_rst = 0;
        last_px_tx = 0;
        last_az_amp = 1;
        last_az_cmp = 1;
        last_ramp_rst = 1;
        cmp = 1;
    end

    // The phase outputs change on the clock edge, so a change seen at this
    // edge happened at the previous one. x is evaluated t_d before the next
    // edge, whose synchronizer stage samples cmp as the comparator would
    // leave it, so cmp is assigned one edge ahead.
    always @(posedge clk) begin
        real event_time, evaluate_time, level;
        bit  held;
        bit  high;

        event_time = real'(edge_index - 1) * period;
        high = gain;

        // pixel reset
        if (px_rst && !last_px_rst) begin
            fd = 0.0;
            col = 0.0;
            if (!amp_held)
                out = amplifier(col - col_sample, high);
            record(event_time);
        end

        // auto-zero of the comparator
        if (!az_cmp && last_az_cmp) begin
            cmp_held = 0;
            cmp_release_edge = edge_index - 1;
            if (ramp_low && ramp_fall_edge >= 0)
                fall_counts = int'(cmp_release_edge - ramp_fall_edge);
            ramp_reference = ramp_at(event_time);
            out_reference = out;
            release_step = 0.0;
            dark_step = 0.0;
            ramp_number = 0;
            reset_crossing = -1.0;
            signal_crossing = -1.0;
            record(event_time);
        end else if (az_cmp && !last_az_cmp) begin
            cmp_held = 1;
            record(event_time);
        end

        // amplifier release samples the column line
        if (!az_amp && last_az_amp) begin
            amp_held = 0;
            col_sample = col;
            out = 0.0;
            if (!cmp_held)
                release_step = v_az;
            record(event_time);
        end else if (az_amp && !last_az_amp) begin
            amp_held = 1;
            out = 0.0;
            record(event_time);
        end

        // transfer of the row's charge
        if (!px_tx && last_px_tx) begin
            fd = pixel_step(charge) + noise_fd * gaussian();
            col = follower(fd, high);
            if (!amp_held)
                out = amplifier(col - col_sample, high);
            if (!cmp_held)
                dark_step = dark_offset * k_ramp * slope * period;
            record(event_time);
        end

        // ramp start and return
        if (!ramp_rst && last_ramp_rst) begin
            ramp_fall_edge = edge_index - 1;
            ramp_low = 1;
            crossed = 0;
            if (!cmp_held)
                ramp_number++;
        end else if (ramp_rst && !last_ramp_rst) begin
            ramp_rise_edge = edge_index - 1;
            ramp_low = 0;
        end

        last_px_rst = px_rst;
        last_px_tx = px_tx;
        last_az_amp = az_amp;
        last_az_cmp = az_cmp;
        last_ramp_rst = ramp_rst;

        // comparator for the next edge
        evaluate_time = real'(edge_index + 1) * period - t_d;
        held = held_at(evaluate_time);
        level = level_at(evaluate_time);
        x = held ? 0.0 : level + k_ramp * ramp_at(evaluate_time);
        if (!held && !crossed && ramp_number > 0 && x <= 0.0 && evaluate_time > real'(ramp_fall_edge) * period) begin
            crossed = 1;
            if (ramp_number == 1)
                reset_crossing = crossing_counts(level);
            else
                signal_crossing = crossing_counts(level);
        end
        cmp <= held || x > 0.0;
        edge_index++;
    end

endmodule
