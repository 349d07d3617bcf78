`timescale 1ns/1ps

module matramp_model #(
    parameter real REFRESH_STEP = 10.0e-9
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RUN,
    input  logic       RECAL,
    input  logic [5:0] TRIM_IN,
    input  logic       TRIM_LOAD,
    // no VREF or IBIAS: the taps and sink currents of the parameter file were
    // measured with the bench's 1.2 V reference and 1 uA bias
    output real        OUT,
    output logic       RAMP_VALID,
    output logic       CAL_DONE,
    output logic       CAL_FAULT,
    output logic [5:0] TRIM,
    output logic [7:0] COUNT
);

    // the timescale above
    localparam real TIME_UNIT = 1.0e-9;

    localparam real NOISE_STEP = 10.0e-9;
    localparam real WALK_TIME  = 50.0e-6;
    localparam int  PARAMETERS = 19;
    localparam int  CODES      = 64;

    localparam int RESETTING   = 0;
    localparam int HOLDING     = 1;
    localparam int INTEGRATING = 2;

    localparam int LINEAR = 0;
    localparam int SETTLE = 1;

    // control logic, and the comparator's latch and cref that it reads
    logic cmp, latch, cref_high;
    logic reset_line, stop_line, tapsel_line, cmpen_line;

    matramp_ctrl ctrl (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .RUN       (RUN),
        .RECAL     (RECAL),
        .TRIM_IN   (TRIM_IN),
        .TRIM_LOAD (TRIM_LOAD),
        .CMP       (cmp),
        .TRIM      (TRIM),
        .RESET     (reset_line),
        .STOP      (stop_line),
        .TAPSEL    (tapsel_line),
        .CMPEN     (cmpen_line),
        .RAMP_VALID(RAMP_VALID),
        .CAL_DONE  (CAL_DONE),
        .CAL_FAULT (CAL_FAULT),
        .COUNT     (COUNT)
    );

    // parameter file
    real cf_f, csum_f, vref_v, opamp_gain, opamp_offset_v;
    real start_v, reset_step_v, reset_tau_s, reset_slew_v_per_s, ceiling_v, out_delay_s;
    real tap_low_v, tap_high_v, cmp_offset_low_v, cmp_offset_high_v, cmp_latency_s;
    real noise_walk_v, noise_out_v, noise_out_hz;
    real sink_a [0:CODES-1];

    // test settings outside the parameter file; the defaults are an ideal
    // cref, a clean latch and the sink code taken from TRIM
    real  cref_delay_s  = 0.0;
    real  chatter_v     = 0.0;
    logic cmp_and_gate  = 1'b0;
    int   trim_override = -1;

    logic ready = 1'b0;
    int   seed  = 1;

    // names in the order of the format
    string names [0:PARAMETERS-1] = '{
        "cf_f", "csum_f", "vref_v", "opamp_gain", "opamp_offset_v", "start_v", "reset_step_v",
        "reset_tau_s", "reset_slew_v_per_s", "ceiling_v", "out_delay_s", "tap_low_v", "tap_high_v",
        "cmp_offset_low_v", "cmp_offset_high_v", "cmp_latency_s", "noise_walk_v", "noise_out_v",
        "noise_out_hz"};

    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    // limits that keep the equations finite
    function automatic logic value_allowed(input int index, input real value);
        if (value - value != 0.0) return 1'b0;
        case (index)
            // cf_f, opamp_gain, reset_slew_v_per_s, noise_out_hz
            0, 3, 8, 18:          return value > 0.0;
            // csum_f, reset_tau_s, out_delay_s, cmp_latency_s, both noise levels
            1, 7, 10, 15, 16, 17: return value >= 0.0;
            default:              return 1'b1;
        endcase
    endfunction

    task automatic store(input int index, input real value);
        case (index)
            0:  cf_f               = value;
            1:  csum_f             = value;
            2:  vref_v             = value;
            3:  opamp_gain         = value;
            4:  opamp_offset_v     = value;
            5:  start_v            = value;
            6:  reset_step_v       = value;
            7:  reset_tau_s        = value;
            8:  reset_slew_v_per_s = value;
            9:  ceiling_v          = value;
            10: out_delay_s        = value;
            11: tap_low_v          = value;
            12: tap_high_v         = value;
            13: cmp_offset_low_v   = value;
            14: cmp_offset_high_v  = value;
            15: cmp_latency_s      = value;
            16: noise_walk_v       = value;
            17: noise_out_v        = value;
            18: noise_out_hz       = value;
        endcase
    endtask

    // overrides from a testbench, taking effect at once
    task automatic set_parameter(input string name, input real value);
        int index;
        index = parameter_index(name);
        if (index < 0)
            $fatal(1, "matramp_model: unknown parameter %s", name);
        if (!value_allowed(index, value))
            $fatal(1, "matramp_model: %s = %g is out of range", name, value);
        store(index, value);
        if (names[index] == "noise_out_v" || names[index] == "noise_out_hz")
            restart_out_noise();
        if (ready) rebuild();
    endtask

    task automatic set_sink(input int code, input real amps);
        if (code < 0 || code >= CODES || !(amps >= 0.0) || amps - amps != 0.0)
            $fatal(1, "matramp_model: sink current %g A at code %0d", amps, code);
        sink_a[code] = amps;
        if (ready) rebuild();
    endtask

    task automatic override_trim(input int code);
        if (code >= CODES)
            $fatal(1, "matramp_model: trim override %0d", code);
        trim_override = code;
        if (ready) rebuild();
    endtask

    // the latch state of a part that powers up with a stale decision
    task automatic preset_comparator(input logic decision);
        latch = decision;
        cmp   = decision;
    endtask

    // parameter file reader
    function automatic logic is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic logic is_number(input string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (text.len() == 0) return 1'b0;
        if (text[0] == "+" || text[0] == "-") i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic logic is_blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    task automatic load_parameters(input string path);
        int   file, line_number, fields, first, last, index, code;
        logic seen [0:PARAMETERS-1];
        logic sink_seen [0:CODES-1];
        string line, name, text, field [0:3];
        real  value;

        foreach (seen[i]) seen[i] = 1'b0;
        foreach (sink_seen[i]) sink_seen[i] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "matramp_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            fields = 0;
            first = 0;
            while (first < line.len() && is_blank(line[first])) first++;
            if (first < line.len() && line[first] == "#") continue;
            while (first < line.len()) begin
                while (first < line.len() && is_blank(line[first])) first++;
                if (first >= line.len()) break;
                last = first;
                while (last < line.len() && !is_blank(line[last])) last++;
                if (fields == 4)
                    $fatal(1, "matramp_model: %s line %0d has too many fields", path, line_number);
                field[fields] = line.substr(first, last - 1);
                fields++;
                first = last;
            end
            if (fields == 0) continue;
            name = field[0];

            if (name == "sink_a") begin
                if (fields != 3)
                    $fatal(1, "matramp_model: %s line %0d is not 'sink_a CODE AMPS'", path, line_number);
                text = field[1];
                code = text.atoi();
                if (code < 0 || code >= CODES || text != $sformatf("%0d", code))
                    $fatal(1, "matramp_model: %s line %0d has no code 0 to 63", path, line_number);
                text = field[2];
                if (!is_number(text) || $sscanf(text, "%g", value) != 1)
                    $fatal(1, "matramp_model: %s line %0d is not 'sink_a CODE AMPS'", path, line_number);
                if (sink_seen[code])
                    $fatal(1, "matramp_model: %s line %0d repeats code %0d", path, line_number, code);
                if (!(value >= 0.0) || value - value != 0.0)
                    $fatal(1, "matramp_model: %s line %0d has a current below 0 or not finite", path, line_number);
                sink_a[code] = value;
                sink_seen[code] = 1'b1;
                continue;
            end

            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "matramp_model: %s line %0d names no parameter: %s", path, line_number, name);
            if (fields != 2)
                $fatal(1, "matramp_model: %s line %0d is not 'NAME VALUE'", path, line_number);
            text = field[1];
            if (!is_number(text) || $sscanf(text, "%g", value) != 1)
                $fatal(1, "matramp_model: %s line %0d is not 'NAME VALUE'", path, line_number);
            if (seen[index])
                $fatal(1, "matramp_model: %s line %0d repeats %s", path, line_number, name);
            if (!value_allowed(index, value))
                $fatal(1, "matramp_model: %s line %0d, %s = %g is out of range", path, line_number, name, value);
            store(index, value);
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < CODES; i++)
            if (!sink_seen[i])
                $fatal(1, "matramp_model: %s has no sink_a line for code %0d", path, i);
        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i])
                $fatal(1, "matramp_model: %s has no %s line", path, names[i]);
    endtask

    // seeded noise from the standard's normal generator, one seed per source
    // so that a read of one source never shifts the other. The seeds are
    // scrambled from +seed, since neighbouring seeds of its generator start
    // close together.
    int walk_seed, out_seed;

    function automatic real normal(input int source);
        if (source == 0)
            return $dist_normal(walk_seed, 0, 1000000) * 1.0e-6;
        return $dist_normal(out_seed, 0, 1000000) * 1.0e-6;
    endfunction

    function automatic int scramble(input longint unsigned z);
        z = z * 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return int'(z ^ (z >> 31));
    endfunction

    task automatic seed_noise();
        walk_seed = scramble(64'(seed) * 64'd2 + 64'd1);
        out_seed  = scramble(64'(seed) * 64'd2 + 64'd2);
    endtask

    // random walk of the integrated sink noise, on a grid from the start of
    // each integration, kept whole so that any instant of the ramp can be read.
    // The grid holds 655 us, and the walk stays at its last point beyond, by
    // when any ramp has long met the ceiling.
    localparam int  WALK_POINTS = 65536;
    localparam real NOISE_RATE  = 1.0 / NOISE_STEP;

    real  walk_grid [0:WALK_POINTS-1];
    int   walk_points = 0;
    real  walk_start = 0.0;
    logic walking = 1'b0;

    task automatic restart_walk(input real t);
        walk_grid[0] = 0.0;
        walk_points = 1;
        walk_start = t;
    endtask

    function automatic void extend_walk(input int last);
        real increment;
        increment = noise_walk_v * $sqrt(NOISE_STEP / WALK_TIME);
        if (last >= WALK_POINTS) last = WALK_POINTS - 1;
        while (walk_points <= last) begin
            walk_grid[walk_points] = walk_grid[walk_points - 1] + increment * normal(0);
            walk_points++;
        end
    endfunction

    function automatic real walk_at(input real t);
        real position;
        int  index;
        if (!walking || noise_walk_v == 0.0 || t <= walk_start) return 0.0;
        position = (t - walk_start) * NOISE_RATE;
        if (position >= WALK_POINTS - 1) return walk_grid[walk_points - 1];
        index = $rtoi(position);
        if (index + 1 >= walk_points) extend_walk(index + 1);
        return walk_grid[index] + (position - index) * (walk_grid[index + 1] - walk_grid[index]);
    endfunction

    // first-order noise at OUT, exact on its grid, in a ring of 4096 points.
    // Reads may run ahead of the simulation time, but none may fall more than
    // the ring behind the latest one.
    localparam int OUT_NOISE_KEPT = 4096;

    real out_noise [0:OUT_NOISE_KEPT-1];
    int  out_noise_first = 0;
    int  out_noise_last = 0;
    real out_noise_rate = NOISE_RATE;
    real out_noise_decay = 0.0;
    real out_noise_scale = 0.0;

    task automatic restart_out_noise();
        real step;
        if (noise_out_v > 0.0) begin
            step = 0.25 / (6.283185307179586 * noise_out_hz);
            if (step > NOISE_STEP) step = NOISE_STEP;
            out_noise_rate = 1.0 / step;
            out_noise_decay = $exp(-step * 6.283185307179586 * noise_out_hz);
            out_noise_scale = noise_out_v * $sqrt(1.0 - out_noise_decay * out_noise_decay);
            out_noise_first = $rtoi(now() * out_noise_rate);
            out_noise_last = out_noise_first;
            out_noise[out_noise_last % OUT_NOISE_KEPT] = noise_out_v * normal(1);
        end
    endtask

    function automatic real out_noise_at(input real t);
        real position, low;
        int  index;
        if (noise_out_v == 0.0) return 0.0;
        position = t * out_noise_rate;
        index = $rtoi(position);
        if (index < out_noise_first || index < out_noise_last - OUT_NOISE_KEPT + 2)
            $fatal(1, "matramp_model: OUT noise read at %g s, before the kept window", t);
        while (out_noise_last <= index) begin
            out_noise[(out_noise_last + 1) % OUT_NOISE_KEPT] =
                out_noise_decay * out_noise[out_noise_last % OUT_NOISE_KEPT] + out_noise_scale * normal(1);
            out_noise_last++;
        end
        low = out_noise[index % OUT_NOISE_KEPT];
        return low + (position - index) * (out_noise[(index + 1) % OUT_NOISE_KEPT] - low);
    endfunction

    // core node in closed form: at most three pieces from the last event, each
    // a line or a settling exponential, and OUT as their first-order lag
    real piece_start [0:2];
    real piece_core  [0:2];
    real piece_out   [0:2];
    real piece_rate  [0:2];
    real piece_final [0:2];
    real piece_tau   [0:2];
    int  piece_kind  [0:2];
    int  pieces = 0;
    int  mode = RESETTING;

    function automatic real now();
        return $realtime * TIME_UNIT;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic int piece_at(input real t);
        for (int i = pieces - 1; i > 0; i--)
            if (t >= piece_start[i]) return i;
        return 0;
    endfunction

    function automatic real piece_core_at(input int i, input real t);
        real dt;
        dt = t - piece_start[i];
        if (piece_kind[i] == LINEAR)
            return piece_core[i] + piece_rate[i] * dt;
        return piece_final[i] + (piece_core[i] - piece_final[i]) * $exp(-dt / piece_tau[i]);
    endfunction

    function automatic real piece_out_at(input int i, input real t);
        real dt, lag, decay, swing, gain;
        dt = t - piece_start[i];
        lag = out_delay_s;
        if (lag == 0.0) return piece_core_at(i, t);
        decay = (dt > 40.0 * lag) ? 0.0 : $exp(-dt / lag);
        if (piece_kind[i] == LINEAR)
            return piece_core[i] + piece_rate[i] * (dt - lag)
                   + (piece_out[i] - piece_core[i] + piece_rate[i] * lag) * decay;
        swing = piece_core[i] - piece_final[i];
        if (magnitude(piece_tau[i] - lag) < 1.0e-6 * lag)
            return piece_final[i] + (swing * dt / lag + piece_out[i] - piece_final[i]) * decay;
        gain = piece_tau[i] / (piece_tau[i] - lag);
        return piece_final[i] + swing * gain * $exp(-dt / piece_tau[i])
               + (piece_out[i] - piece_final[i] - swing * gain) * decay;
    endfunction

    function automatic real core_clean_at(input real t);
        return piece_core_at(piece_at(t), t);
    endfunction

    function automatic real out_clean_at(input real t);
        return piece_out_at(piece_at(t), t);
    endfunction

    // the walk is clipped with the core node at the ceiling
    function automatic real core_at(input real t);
        real v;
        v = core_clean_at(t);
        if (mode != INTEGRATING) return v;
        v = v + walk_at(t);
        return (v < ceiling_v) ? v : ceiling_v;
    endfunction

    // the hot path of the histogram test, with the line piece written out
    function automatic real out_at(input real t);
        real v, dt;
        int  i;
        i = pieces - 1;
        while (i > 0 && t < piece_start[i]) i--;
        dt = t - piece_start[i];
        if (piece_kind[i] == LINEAR && out_delay_s > 0.0) begin
            v = piece_core[i] + piece_rate[i] * (dt - out_delay_s);
            if (dt < 40.0 * out_delay_s)
                v += (piece_out[i] - piece_core[i] + piece_rate[i] * out_delay_s) * $exp(-dt / out_delay_s);
        end else
            v = piece_out_at(i, t);
        if (mode == INTEGRATING) begin
            v += walk_at(t);
            if (v > ceiling_v) v = ceiling_v;
        end
        return v + out_noise_at(t);
    endfunction

    // summing node: the virtual ground with the op-amp's offset, less what
    // the finite gain gives up as the core node rises
    function automatic real sum_at(input real t);
        return vref_v + opamp_offset_v - (core_at(t) - start_v) / opamp_gain;
    endfunction

    function automatic int sink_code();
        if (trim_override >= 0) return trim_override;
        if ((^TRIM) === 1'bx) return 0;
        return int'(TRIM);
    endfunction

    function automatic real slope(input int code);
        return sink_a[code] / (cf_f * (1.0 + (1.0 + csum_f / cf_f) / opamp_gain));
    endfunction

    task automatic add_piece(input real t, input int kind, input real core, input real rate,
                             input real final_level, input real tau);
        if (pieces > 0)
            piece_out[pieces] = piece_out_at(pieces - 1, t);
        piece_start[pieces] = t;
        piece_kind[pieces]  = kind;
        piece_core[pieces]  = core;
        piece_rate[pieces]  = rate;
        piece_final[pieces] = final_level;
        piece_tau[pieces]   = tau;
        pieces++;
    endtask

    // integrator: a line from the release level, clipped at the ceiling
    task automatic build_ramp(input real t, input real core, input real out, input real rate);
        pieces = 0;
        piece_out[0] = out;
        if (core >= ceiling_v && rate > 0.0) rate = 0.0;
        add_piece(t, LINEAR, core, rate, 0.0, 0.0);
        if (rate > 0.0)
            add_piece(t + (ceiling_v - core) / rate, LINEAR, ceiling_v, 0.0, 0.0, 0.0);
    endtask

    // reset switch closed: slew until the exponential is slower than the slew
    // limit, then settle to the start level
    task automatic build_reset(input real t, input real core, input real out);
        real swing, knee, direction;
        pieces = 0;
        piece_out[0] = out;
        swing = core - start_v;
        knee = reset_slew_v_per_s * reset_tau_s;
        direction = (swing > 0.0) ? 1.0 : -1.0;
        if (magnitude(swing) > knee) begin
            add_piece(t, LINEAR, core, -direction * reset_slew_v_per_s, 0.0, 0.0);
            t = t + (magnitude(swing) - knee) / reset_slew_v_per_s;
            core = start_v + direction * knee;
        end
        if (reset_tau_s > 0.0)
            add_piece(t, SETTLE, core, 0.0, start_v, reset_tau_s);
        else
            add_piece(t, LINEAR, start_v, 0.0, 0.0, 0.0);
    endtask

    // sink dumped: core holds
    task automatic build_hold(input real t, input real core, input real out);
        pieces = 0;
        piece_out[0] = out;
        add_piece(t, LINEAR, core, 0.0, 0.0, 0.0);
    endtask

    // new pieces from the present level whenever RESET, STOP, the code or a
    // parameter changes; a repeated call at one instant changes nothing
    task automatic rebuild();
        real t, core, out;
        int  next;
        t = now();
        core = core_at(t);
        out = out_clean_at(t);
        if (mode == INTEGRATING) out = out + walk_at(t);
        if (reset_line !== 1'b0)
            next = RESETTING;
        else if (stop_line === 1'b1)
            next = HOLDING;
        else
            next = INTEGRATING;

        if (next == INTEGRATING && mode == INTEGRATING) begin
            build_ramp(t, core_clean_at(t), out_clean_at(t), slope(sink_code()));
        end else if (next == INTEGRATING) begin
            if (mode == RESETTING) core = core + reset_step_v;
            restart_walk(t);
            walking = 1'b1;
            build_ramp(t, core, out, slope(sink_code()));
        end else begin
            walking = 1'b0;
            if (next == RESETTING)
                build_reset(t, core, out);
            else
                build_hold(t, core, out);
        end
        mode = next;
        OUT = out_at(t);
    endtask

    always @(reset_line or stop_line or TRIM)
        if (ready) rebuild();

    // comparator on core: cref follows TAPSEL, the latch decides on each
    // clocked edge and CMP settles after the latency
    always @(tapsel_line)
        cref_high <= #(cref_delay_s / TIME_UNIT) tapsel_line;

    task automatic decide();
        real level, threshold;
        logic high_tap;
        high_tap = cref_high === 1'b1;
        threshold = high_tap ? tap_high_v + cmp_offset_high_v : tap_low_v + cmp_offset_low_v;
        level = core_at(now());
        if (!high_tap && chatter_v > 0.0 && level > threshold - chatter_v && level < threshold + chatter_v)
            latch = !latch;
        else
            latch = level > threshold;
        cmp <= #(cmp_latency_s / TIME_UNIT) latch;
    endtask

    // the default clock gate latches CMPEN while CLK is low; a plain AND gate
    // also clocks the latch when CMPEN rises while CLK is high
    always @(posedge CLK)
        if (ready && cmpen_line === 1'b1) decide();

    always @(posedge cmpen_line)
        if (ready && cmp_and_gate && CLK === 1'b1) decide();

    // parameters at time 0, then OUT on its fixed step
    initial begin
        string path;
        cmp = 1'b0;
        latch = 1'b0;
        cref_high = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "matramp_model: no +params=PATH");
        if ($value$plusargs("seed=%d", seed) && seed < 0)
            $fatal(1, "matramp_model: seed %0d", seed);
        load_parameters(path);
        $display("matramp_model: parameters from %s, seed %0d", path, seed);
        seed_noise();
        restart_out_noise();
        pieces = 0;
        piece_out[0] = start_v;
        add_piece(0.0, LINEAR, start_v, 0.0, 0.0, 0.0);
        mode = RESETTING;
        ready = 1'b1;
        rebuild();
        forever begin
            #(REFRESH_STEP / TIME_UNIT);
            OUT = out_at(now());
        end
    end

endmodule
