`timescale 1ns/1ps

module matramp_model_tb;

    localparam real PERIOD        = 500.0;
    localparam real WAVE_STEP     = 10.0;
    localparam real FLOOR_V       = 0.40;
    localparam real LSB           = 1.0 / 4096.0;
    localparam int  CODES         = 4096;
    localparam int  SEARCH_CLOCKS = 4000;
    localparam int  RAMP_CLOCKS   = 300;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       run       = 1'b0;
    logic       recal     = 1'b0;
    logic [5:0] trim_in   = '0;
    logic       trim_load = 1'b0;

    real       out;
    wire       ramp_valid, cal_done, cal_fault;
    wire [5:0] trim;
    wire [7:0] count;

    matramp_model dut (
        .CLK(clk), .RST_N(rst_n), .RUN(run), .RECAL(recal),
        .TRIM_IN(trim_in), .TRIM_LOAD(trim_load),
        .OUT(out), .RAMP_VALID(ramp_valid), .CAL_DONE(cal_done), .CAL_FAULT(cal_fault),
        .TRIM(trim), .COUNT(count)
    );

    always #(PERIOD / 2) clk = ~clk;

    int clocks = 0;
    always @(posedge clk) clocks++;

    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    // ideal 12-bit quantizer over 0.40 to 1.40 V
    function automatic int quantize(input real v);
        real position;
        position = (v - FLOOR_V) / LSB;
        if (position < 0.0) return 0;
        if (position >= CODES) return CODES - 1;
        return $rtoi(position);
    endfunction

    // the clocks of a full ramp in which RAMP_VALID is high after a passing
    // search, which fixed mode writes because its code may end the search in
    // CAL_FAULT and so hold RAMP_VALID low
    int   since   = 0;
    logic acquire = 1'b0;

    always @(posedge clk) begin
        since   <= (dut.reset_line !== 1'b0) ? 0 : since + 1;
        acquire <= dut.reset_line === 1'b0 && cal_done === 1'b1 && since + 1 <= 103;
    end

    // OUT every 10 ns inside the window, at 5 ns past the grid so that no row
    // meets a clock edge
    int   wave_file = 0;
    int   wave_rows = 0;
    int   window_mismatches = 0;
    logic use_acquire = 1'b0;

    task automatic wave_loop();
        real next;
        next = $floor($realtime / WAVE_STEP) * WAVE_STEP + WAVE_STEP / 2.0;
        forever begin
            #(next - $realtime);
            if (!use_acquire && cal_done === 1'b1 && cal_fault === 1'b0 && acquire !== ramp_valid)
                window_mismatches++;
            if (use_acquire ? acquire : ramp_valid === 1'b1) begin
                $fdisplay(wave_file, "%.12e %.9f", now(), dut.out_at(now()));
                wave_rows++;
            end
            next += WAVE_STEP;
        end
    endtask

    // sequence
    task automatic power_up();
        repeat (4) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic wait_done();
        int limit;
        limit = clocks + SEARCH_CLOCKS;
        wait (cal_done === 1'b1 || clocks >= limit);
        if (cal_done !== 1'b1)
            $fatal(1, "model: no CAL_DONE within %0d clocks", SEARCH_CLOCKS);
        $display("model: trim = %0d", trim);
        $display("model: cal_done = %0d", cal_done);
        $display("model: cal_fault = %0d", cal_fault);
        $display("model: verify_count = %0d", count);
        $display("model: cal_done_us = %.3f", $realtime / 1000.0);
    endtask

    // one full ramp, from RUN to the stop
    task automatic full_ramp();
        int limit;
        run = 1'b1;
        limit = clocks + RAMP_CLOCKS;
        wait (acquire === 1'b1 || clocks >= limit);
        if (acquire !== 1'b1)
            $fatal(1, "model: no full ramp within %0d clocks", RAMP_CLOCKS);
        run = 1'b0;
        wait (acquire === 1'b0 || clocks >= limit);
        repeat (2) @(negedge clk);
    endtask

    task automatic open_wave();
        string path;
        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "model: no +wave=PATH");
        wave_file = $fopen(path, "w");
        if (wave_file == 0)
            $fatal(1, "model: cannot write %s", path);
        fork
            wave_loop();
        join_none
    endtask

    task automatic close_wave();
        $fclose(wave_file);
        $display("model: wave_rows = %0d", wave_rows);
        if (window_mismatches != 0)
            $fatal(1, "model: RAMP_VALID differs from the full ramp's clocks %0d times", window_mismatches);
        if (wave_rows == 0 && (use_acquire || cal_fault === 1'b0))
            $fatal(1, "model: no row inside the window");
    endtask

    task automatic search_mode();
        open_wave();
        power_up();
        wait_done();
        full_ramp();
        close_wave();
    endtask

    // the sink is held at the code by the model's override, and TRIM_LOAD with
    // TRIM_IN at the same code shortens the search to one trial and a verify
    task automatic fixed_mode();
        int code;
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 63)
            $fatal(1, "model: +code=N with N from 0 to 63 is needed");
        dut.override_trim(code);
        trim_load   = 1'b1;
        trim_in     = 6'(code);
        use_acquire = 1'b1;
        open_wave();
        power_up();
        wait_done();
        $display("model: code = %0d", code);
        full_ramp();
        close_wave();
    endtask

    // samples on a free-running clock of the given period, counted only
    // while RAMP_VALID is high
    int     hist [0:CODES-1];
    longint samples = 0;

    // codes above covered_low and below covered_high were crossed in full by
    // every ramp while RAMP_VALID was high
    int covered_low  = 0;
    int covered_high = CODES - 1;

    task automatic histogram_mode();
        int     ramps, file, limit, code, first;
        real    period;
        longint n;
        string  path;
        if (!$value$plusargs("ramps=%d", ramps) || ramps < 1)
            $fatal(1, "model: +ramps=R with R of 1 or more is needed");
        if (!$value$plusargs("period_ns=%f", period) || !(period >= 0.01))
            $fatal(1, "model: +period_ns=T of 0.01 or more is needed");
        if (!$value$plusargs("hist=%s", path))
            $fatal(1, "model: no +hist=PATH");
        foreach (hist[i]) hist[i] = 0;

        power_up();
        wait_done();
        if (cal_fault !== 1'b0)
            $fatal(1, "model: the search ended in CAL_FAULT, so RAMP_VALID stays low");
        run = 1'b1;
        for (int ramp = 0; ramp < ramps; ramp++) begin
            limit = clocks + RAMP_CLOCKS;
            wait (ramp_valid === 1'b1 || clocks >= limit);
            if (ramp_valid !== 1'b1)
                $fatal(1, "model: full ramp %0d did not start", ramp + 1);
            if (ramp == ramps - 1) run = 1'b0;
            n = longint'($ceil($realtime / period));
            first = 1;
            code = 0;
            forever begin
                #(n * period - $realtime);
                if (ramp_valid !== 1'b1) break;
                code = quantize(dut.out_at(now()));
                hist[code]++;
                if (first && code > covered_low) covered_low = code;
                first = 0;
                samples++;
                n++;
            end
            if (code < covered_high) covered_high = code;
        end

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model: cannot write %s", path);
        foreach (hist[i]) $fdisplay(file, "%0d %0d", i, hist[i]);
        $fclose(file);
        $display("model: ramps = %0d", ramps);
        $display("model: samples = %0d", samples);
        $display("model: covered_low = %0d", covered_low);
        $display("model: covered_high = %0d", covered_high);
        $display("model: sim_us = %.3f", $realtime / 1000.0);
    endtask

    // known answers for the quantizer and for the model's equations
    int selftest_failures = 0;

    task automatic expect_near(input string what, input real got, input real want, input real tolerance);
        if (!(got - want <= tolerance && want - got <= tolerance)) begin
            selftest_failures++;
            $display("FAIL %s: %.9g, expected %.9g within %.3g", what, got, want, tolerance);
        end
    endtask

    task automatic expect_code(input real v, input int want);
        if (quantize(v) != want) begin
            selftest_failures++;
            $display("FAIL quantize(%.9f) = %0d, expected %0d", v, quantize(v), want);
        end
    endtask

    real first_rise = -1.0;
    always @(negedge dut.reset_line) first_rise = -1.0;
    always @(posedge dut.cmp) if (first_rise < 0.0) first_rise = now();

    task automatic selftest_mode();
        real release_time, c0, rate, tau, t, stop_time, held;
        real reset_time, top, knee, knee_time, cross_time, edge_time;
        real sum, sum_quarter, sum_pair, a, b, tau_noise;
        int  n;

        expect_code(0.40, 0);
        expect_code(0.39, 0);
        expect_code(-1.0, 0);
        expect_code(0.40 + 0.5 * LSB, 0);
        expect_code(0.40 + 1.5 * LSB, 1);
        expect_code(0.90 + 0.5 * LSB, 2048);
        expect_code(1.40 - 0.5 * LSB, 4095);
        expect_code(1.45, 4095);

        // round numbers for the closed forms, noise off
        dut.set_parameter("noise_walk_v", 0.0);
        dut.set_parameter("noise_out_v", 0.0);
        dut.set_parameter("cf_f", 10.0e-12);
        dut.set_parameter("csum_f", 10.0e-12);
        dut.set_parameter("opamp_gain", 1.0e4);
        dut.set_parameter("start_v", 0.40);
        dut.set_parameter("vref_v", 0.40);
        dut.set_parameter("opamp_offset_v", 1.0e-3);
        dut.set_parameter("reset_step_v", -5.0e-6);
        dut.set_parameter("out_delay_s", 40.0e-9);
        dut.set_parameter("cmp_offset_low_v", 15.0e-3);
        dut.set_sink(32, 200.0e-9);
        power_up();

        // first trial at code 32: 200 nA into 10 pF, slowed by (1 + 2 / 1e4)
        @(negedge dut.reset_line);
        release_time = now();
        #1;
        c0   = 0.399995;
        rate = 20000.0 / 1.0002;
        tau  = 40.0e-9;
        expect_near("core at release", dut.core_at(release_time), c0, 1.0e-12);
        #9999;
        t = now();
        expect_near("core 10 us after release", dut.core_at(t), c0 + rate * 10.0e-6, 1.0e-9);
        expect_near("OUT 10 us after release", dut.out_at(t), c0 + rate * (10.0e-6 - tau), 1.0e-9);
        expect_near("summing node 10 us after release", dut.sum_at(t),
                    0.401 - (c0 + rate * 10.0e-6 - 0.40) / 1.0e4, 1.0e-12);
        #5;
        expect_near("OUT pin 5 ns after its refresh", out, c0 + rate * (10.0e-6 - tau), 1.0e-9);

        // comparator: first edge above tap 9 plus its offset of 15 mV, at 3.5 us
        // where a wrong sign would give 2.0 us, and CMP after the latency
        cross_time = release_time + (0.45 + 15.0e-3 - c0) / rate;
        edge_time  = release_time + $ceil((cross_time - release_time) / (PERIOD * 1.0e-9)) * PERIOD * 1.0e-9;
        expect_near("CMP rise", first_rise, edge_time + dut.cmp_latency_s, 1.0e-12);

        // reset: slew, then settle with reset_tau_s
        @(posedge dut.reset_line);
        reset_time = now();
        top  = dut.core_at(reset_time);
        knee = dut.reset_slew_v_per_s * dut.reset_tau_s;
        knee_time = reset_time + (top - dut.start_v - knee) / dut.reset_slew_v_per_s;
        #20;
        expect_near("core 20 ns into reset", dut.core_at(now()), top - dut.reset_slew_v_per_s * 20.0e-9, 1.0e-9);
        #980;
        expect_near("core 1 us into reset", dut.core_at(now()),
                    dut.start_v + knee * $exp(-(now() - knee_time) / dut.reset_tau_s), 1.0e-9);

        // a full ramp clipped at a lowered ceiling, then held at the stop
        wait (cal_done === 1'b1);
        dut.set_parameter("ceiling_v", 1.0);
        run = 1'b1;
        @(negedge dut.reset_line);
        release_time = now();
        #1;
        c0   = dut.core_at(release_time);
        rate = dut.slope(trim);
        #(20 * PERIOD - 1);
        expect_near("core at clock 20", dut.core_at(now()), c0 + rate * 20.0 * PERIOD * 1.0e-9, 1.0e-9);
        #(60 * PERIOD);
        expect_near("core at the ceiling", dut.core_at(now()), 1.0, 1.0e-12);
        run = 1'b0;
        @(posedge dut.stop_line);
        stop_time = now();
        held = dut.core_at(stop_time);
        #2000;
        expect_near("core held after the stop", dut.core_at(now()), held, 1.0e-12);

        // walk: rms at 50 us, and half of it at 12.5 us
        dut.set_parameter("noise_walk_v", 400.0e-6);
        sum = 0.0;
        sum_quarter = 0.0;
        for (int i = 0; i < 100; i++) begin
            dut.restart_walk(0.0);
            dut.walking = 1'b1;
            a = dut.walk_at(12.5e-6);
            b = dut.walk_at(50.0e-6);
            sum_quarter += a * a;
            sum += b * b;
        end
        dut.walking = 1'b0;
        expect_near("walk rms at 50 us", $sqrt(sum / 100.0), 400.0e-6, 100.0e-6);
        expect_near("walk rms ratio 12.5 to 50 us", $sqrt(sum_quarter / sum), 0.5, 0.15);

        // OUT noise: rms, and correlation one time constant apart
        dut.set_parameter("noise_out_hz", 3.0e6);
        dut.set_parameter("noise_out_v", 200.0e-6);
        tau_noise = 1.0 / (6.283185307179586 * 3.0e6);
        sum = 0.0;
        sum_pair = 0.0;
        n = 1000;
        for (int i = 0; i < n; i++) begin
            t = now() + 1.0e-6 + i * 400.0e-9;
            a = dut.out_noise_at(t);
            b = dut.out_noise_at(t + tau_noise);
            sum += a * a;
            sum_pair += a * b;
        end
        expect_near("OUT noise rms", $sqrt(sum / n), 200.0e-6, 30.0e-6);
        expect_near("OUT noise correlation at its time constant", sum_pair / sum, $exp(-1.0), 0.1);
        dut.set_parameter("noise_out_v", 0.0);

        $display("model: selftest_failures = %0d", selftest_failures);
        if (selftest_failures != 0)
            $fatal(1, "model: selftest failed");
    endtask

    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model: no +mode=search|fixed|histogram|selftest");
        wait (dut.ready === 1'b1);
        if (mode == "search")
            search_mode();
        else if (mode == "fixed")
            fixed_mode();
        else if (mode == "histogram")
            histogram_mode();
        else if (mode == "selftest")
            selftest_mode();
        else
            $fatal(1, "model: unknown mode %s", mode);
        $finish;
    end

endmodule
