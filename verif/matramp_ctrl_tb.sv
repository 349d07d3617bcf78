`timescale 1ns/1ps

module matramp_ctrl_tb;

    localparam real PERIOD       = 500.0;
    localparam real TAP_LOW      = 0.45;
    localparam real TAP_HIGH     = 1.15;
    localparam real SLOPE_TARGET = 20.0e-6;
    localparam int  CASE_CLOCKS  = 4000;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b1;
    logic       run       = 1'b0;
    logic       recal     = 1'b0;
    logic [5:0] trim_in   = '0;
    logic       trim_load = 1'b0;

    real       out;
    wire [5:0] trim;
    wire       ramp_valid, cal_done, cal_fault;
    wire [7:0] count;

    // OUT is not read here, so the model refreshes it once a clock instead of
    // every 10 ns, which takes about four fifths off the run time
    matramp_model #(.REFRESH_STEP(PERIOD * 1.0e-9)) dut (
        .CLK(clk), .RST_N(rst_n), .RUN(run), .RECAL(recal),
        .TRIM_IN(trim_in), .TRIM_LOAD(trim_load),
        .OUT(out), .RAMP_VALID(ramp_valid), .CAL_DONE(cal_done), .CAL_FAULT(cal_fault),
        .TRIM(trim), .COUNT(count)
    );

    // outputs of matramp_ctrl inside the model
    wire reset  = dut.ctrl.RESET;
    wire stop   = dut.ctrl.STOP;
    wire tapsel = dut.ctrl.TAPSEL;
    wire cmpen  = dut.ctrl.CMPEN;

    always #(PERIOD / 2) clk = ~clk;

    // case settings
    string case_name = "power_on";
    real   start_level;
    real   unit_slope;
    real   ceiling;
    real   start_delay;
    real   latency;
    real   cref_delay;
    real   chatter;
    logic  and_gate;

    task automatic defaults();
        start_level = 0.40;
        unit_slope  = SLOPE_TARGET / 132.0;
        ceiling     = 1.80;
        start_delay = 20.0;
        latency     = 150.0;
        cref_delay  = 300.0;
        chatter     = 0.0;
        and_gate    = 1'b0;
        trim_load   = 1'b0;
        trim_in     = '0;
        run         = 1'b0;
        recal       = 1'b0;
    endtask

    // slope per unit of (100 + TRIM) for a part whose right code is right_code
    function automatic real part(real right_code);
        return SLOPE_TARGET / (100.0 + right_code);
    endfunction

    // case settings into the model, while RST_N is low. Noise, comparator
    // offsets and the release step are set to 0, so that every crossing is
    // known exactly. The model's ramp has no start delay, so the delay is
    // given as a start level lower by the slope at code 32 times the delay.
    // That moves a crossing at code 32 by exactly the delay and one at another
    // code by 132 / (100 + code) times it.
    task automatic configure();
        real scale;
        dut.set_parameter("noise_walk_v", 0.0);
        dut.set_parameter("noise_out_v", 0.0);
        dut.set_parameter("reset_step_v", 0.0);
        dut.set_parameter("tap_low_v", TAP_LOW);
        dut.set_parameter("tap_high_v", TAP_HIGH);
        dut.set_parameter("cmp_offset_low_v", 0.0);
        dut.set_parameter("cmp_offset_high_v", 0.0);
        dut.set_parameter("ceiling_v", ceiling);
        dut.set_parameter("start_v", start_level - unit_slope * 132.0 * start_delay);
        dut.set_parameter("cmp_latency_s", latency * 1.0e-9);
        dut.cref_delay_s = cref_delay * 1.0e-9;
        dut.chatter_v    = chatter;
        dut.cmp_and_gate = and_gate;
        scale = dut.cf_f * (1.0 + (1.0 + dut.csum_f / dut.cf_f) / dut.opamp_gain);
        for (int code = 0; code < 64; code++)
            dut.set_sink(code, unit_slope * 1.0e9 * (100 + code) * scale);
    endtask

    // core node of the model, time in ns
    function automatic real ramp_at(real t);
        return dut.core_at(t * 1.0e-9);
    endfunction

    // the model's latch: decisions within chatter of the low tap toggle
    function automatic logic decide(real level, real cref, logic last);
        if (cref == TAP_LOW && level > TAP_LOW - chatter && level < TAP_LOW + chatter)
            return !last;
        return level > cref;
    endfunction

    // bookkeeping
    int  checks = 0;
    int  failures = 0;
    int  reset_unknowns = 0;
    int  clocks = 0;
    real edge_time = 0.0;
    logic run_s = 1'b0, recal_s = 1'b0;

    always @(posedge clk) begin
        clocks    <= clocks + 1;
        edge_time  = $realtime;
        run_s     <= run;
        recal_s   <= recal;
    end

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
        end
    endtask

    function automatic logic known();
        return (^{trim, reset, stop, tapsel, cmpen, ramp_valid, cal_done, cal_fault, count}) !== 1'bx;
    endfunction

    task automatic check_reset_values(input string when);
        if (!known()) reset_unknowns++;
        check(known(), {"unknown output ", when});
        check(trim === 6'd0 && reset === 1'b1 && stop === 1'b0 && tapsel === 1'b0 &&
              cmpen === 1'b0 && ramp_valid === 1'b0 && cal_done === 1'b0 &&
              cal_fault === 1'b0 && count === 8'd0, {"reset values ", when});
    endtask

    // scoreboard state
    logic       prev_reset, prev_cal_done;
    int         since_rst = 0;
    int         reset_run;
    int         since;
    real        release_time;
    logic       ramp_is_search, ramp_is_full;
    logic [5:0] ramp_trim;
    logic       idle_prev, held_prev, full_run_prev, full_reset_prev, in_full_reset;
    logic       recal_pending;
    logic       search_new;
    logic [5:0] expect_trim;
    logic       expect_verify;
    logic       expect_start_fault;
    int         expect_finish, expect_count, expect_tap;
    int         trials, verifies, searches, full_ramps, held_clocks;
    int         verify_count;
    int         first_count;
    logic [5:0] second_trim;

    task automatic scoreboard_clear();
        prev_reset      = 1'b1;
        prev_cal_done   = 1'b0;
        reset_run       = 0;
        since           = -1;
        ramp_is_search  = 1'b0;
        ramp_is_full    = 1'b0;
        idle_prev       = 1'b0;
        held_prev       = 1'b0;
        full_run_prev   = 1'b0;
        full_reset_prev = 1'b0;
        in_full_reset   = 1'b0;
        recal_pending   = 1'b0;
        search_new      = 1'b1;
        expect_verify   = 1'b0;
    endtask

    // expected finish clock and count of a search ramp, from the model alone
    task automatic predict();
        int   k, k1, k2;
        logic low_seen, decision, last;
        expect_start_fault = dut.start_v > TAP_LOW;
        expect_tap = 1000;
        if (expect_start_fault) begin
            expect_finish = 2;
            expect_count  = 0;
            return;
        end
        k1 = -1;
        last = 1'b0;
        for (k = 0; k <= 252; k++) begin
            last = decide(ramp_at(release_time + k * PERIOD), TAP_LOW, last);
            if (last) begin
                k1 = k;
                break;
            end
        end
        if (k1 < 0) begin
            expect_finish = 255;
            expect_count  = 255;
            return;
        end
        expect_tap = k1 + 3;
        low_seen = 1'b0;
        k2 = -1;
        for (k = k1 + 5; k - k1 <= 255; k++) begin
            decision = ramp_at(release_time + k * PERIOD) > TAP_HIGH;
            if (!low_seen && !decision)
                low_seen = 1'b1;
            else if (low_seen && decision) begin
                k2 = k;
                break;
            end
        end
        if (k2 < 0) begin
            expect_finish = k1 + 3 + 255;
            expect_count  = 255;
        end else begin
            expect_finish = k2 + 3;
            expect_count  = k2 - k1;
        end
    endtask

    function automatic int lowest_bit(logic [5:0] code);
        for (int b = 0; b < 6; b++)
            if (code[b]) return b;
        return 0;
    endfunction

    task automatic search_ramp_end();
        int         finish_clock, b;
        logic       keep;
        logic [5:0] code;
        finish_clock = $rtoi((edge_time - release_time) / PERIOD + 0.5);
        check(finish_clock == expect_finish,
              $sformatf("ramp at trim %0d ended at clock %0d after release, expected %0d",
                        ramp_trim, finish_clock, expect_finish));
        check(count == expect_count,
              $sformatf("count %0d at trim %0d, expected %0d", count, ramp_trim, expect_count));
        b = lowest_bit(ramp_trim);
        if (expect_start_fault) begin
            check(cal_fault && cal_done, "start above the low tap not flagged");
            if (!expect_verify)
                check(trim == (ramp_trim & ~(6'd1 << b)), "held code after a start fault");
        end else if (expect_verify) begin
            verifies++;
            verify_count = count;
            check(cal_done === 1'b1, "CAL_DONE after the verify ramp");
            check(cal_fault === (count < 69 || count > 71),
                  $sformatf("CAL_FAULT %b after a verify count of %0d", cal_fault, count));
            check(trim == ramp_trim, "held code changed after verify");
        end else begin
            trials++;
            if (trials == 1) first_count = count;
            keep = count >= 70;
            code = keep ? ramp_trim : ramp_trim & ~(6'd1 << b);
            check(cal_done === 1'b0, "CAL_DONE during the search");
            if (b > 0) begin
                expect_trim   = code | (6'd1 << (b - 1));
                expect_verify = 1'b0;
            end else begin
                expect_trim   = code;
                expect_verify = 1'b1;
            end
            if (trials == 1) second_trim = expect_trim;
            check(trim == expect_trim,
                  $sformatf("trim %0d after a count of %0d, expected %0d", trim, count, expect_trim));
        end
    endtask

    // checks once a clock, half a period after the rising edge
    event sampled;

    always @(negedge clk) begin
        logic released, reset_rose, search_started, request;
        if (rst_n !== 1'b1) begin
            check_reset_values("while RST_N is low");
            scoreboard_clear();
            since_rst = 0;
        end else begin
            since_rst++;
            if (!known()) begin
                if (since_rst <= 3) reset_unknowns++;
                check(1'b0, "unknown output");
            end
            released       = prev_reset && !reset;
            reset_rose     = !prev_reset && reset;
            search_started = prev_cal_done && !cal_done;
            request        = recal_s || recal_pending;

            // idle and held: RECAL at once, RUN next
            if (idle_prev) begin
                if (recal_s)
                    check(search_started && reset, "RECAL not served while idle");
                else if (run_s) begin
                    check(reset && cal_done, "full ramp reset from idle");
                    in_full_reset = 1'b1;
                    reset_run = 0;
                end else
                    check(reset && cal_done, "left idle without RUN or RECAL");
            end
            if (held_prev) begin
                if (request)
                    check(search_started && reset, "RECAL not served at the stop");
                else if (run_s) begin
                    check(reset && cal_done, "next full ramp not started after the stop");
                    in_full_reset = 1'b1;
                end else
                    check(!reset && stop, "output not held while RUN is low");
            end
            if ((full_run_prev || full_reset_prev) && recal_s)
                recal_pending = 1'b1;
            if (search_started) begin
                check(idle_prev || held_prev, "search started outside idle or held");
                recal_pending = 1'b0;
                in_full_reset = 1'b0;
                search_new    = 1'b1;
                expect_verify = 1'b0;
                reset_run     = 0;
                searches++;
            end

            // reset phase
            if (reset) begin
                reset_run = reset_rose ? 1 : reset_run + 1;
                check(!tapsel && !ramp_valid, "TAPSEL or RAMP_VALID high in reset");
                check(!stop || (reset_run == 1 && held_prev),
                      $sformatf("STOP high in reset clock %0d", reset_run));
                if (!cal_done)
                    check(cmpen === (reset_run >= 6),
                          $sformatf("CMPEN %b in reset clock %0d", cmpen, reset_run));
                else
                    check(cmpen === 1'b0, "CMPEN high outside a search");
            end

            if (reset_rose && ramp_is_search) begin
                search_ramp_end();
                ramp_is_search = 1'b0;
            end
            if (reset_rose && ramp_is_full) begin
                check(since >= 104, $sformatf("full ramp cut short at clock %0d", since));
                ramp_is_full = 1'b0;
            end

            // release
            if (released) begin
                since        = 0;
                release_time = edge_time;
                ramp_trim    = trim;
                check(reset_run == 8, $sformatf("reset lasted %0d clocks", reset_run));
                if (!cal_done) begin
                    ramp_is_search = 1'b1;
                    if (search_new)
                        check(trim == (trim_load ? {trim_in[5:1], 1'b1} : 6'b100000),
                              $sformatf("first trial code %0d", trim));
                    else
                        check(trim == expect_trim,
                              $sformatf("trim %0d at release, expected %0d", trim, expect_trim));
                    search_new = 1'b0;
                    predict();
                end else begin
                    ramp_is_full  = 1'b1;
                    in_full_reset = 1'b0;
                    full_ramps++;
                end
            end else if (!reset && since >= 0)
                since++;

            // ramp phase
            if (!reset && since >= 0) begin
                check(trim == ramp_trim, "TRIM changed inside a ramp");
                if (ramp_is_full) begin
                    check(ramp_valid === (cal_done && !cal_fault && since >= 1 && since <= 103),
                          $sformatf("RAMP_VALID %b at clock %0d of a full ramp", ramp_valid, since));
                    check(stop === (since >= 104),
                          $sformatf("STOP %b at clock %0d of a full ramp", stop, since));
                    check(!cmpen && !tapsel, "comparator active on a full ramp");
                    if (stop) held_clocks++;
                end else if (ramp_is_search) begin
                    check(!ramp_valid && !stop, "RAMP_VALID or STOP in a search ramp");
                    check(cmpen === 1'b1, "CMPEN low in a search ramp");
                    check(tapsel === (since >= expect_tap),
                          $sformatf("TAPSEL %b at clock %0d, expected from clock %0d",
                                    tapsel, since, expect_tap));
                    check(since <= expect_finish, "search ramp overran");
                end
            end
            check(!ramp_valid || ramp_is_full, "RAMP_VALID outside a full ramp");
            check(cal_done || !cal_fault, "CAL_FAULT during the search");

            idle_prev       = cal_done && reset && !in_full_reset;
            held_prev       = ramp_is_full && !reset && stop;
            full_run_prev   = ramp_is_full && !reset && !stop;
            full_reset_prev = in_full_reset;
            prev_reset      = reset;
            prev_cal_done   = cal_done;
        end
        -> sampled;
    end

    // case control
    int case_start_clock, case_start_failures;

    task automatic begin_case(input string name);
        case_name = name;
        defaults();
        case_start_clock    = clocks;
        case_start_failures = failures;
        trials       = 0;
        verifies     = 0;
        searches     = 0;
        full_ramps   = 0;
        held_clocks  = 0;
        verify_count = -1;
        first_count  = -1;
        second_trim  = 'x;
    endtask

    task automatic end_case();
        $display("case %-20s %5d clocks  %0d failures", case_name,
                 clocks - case_start_clock, failures - case_start_failures);
    endtask

    // RST_N falls between edges, and rises a quarter period before a rising edge
    task automatic power_up(input logic cmp_start);
        @(sampled);
        #(PERIOD / 8) rst_n = 1'b0;
        #1 check_reset_values("just after RST_N fell");
        repeat (3) @(sampled);
        configure();
        dut.preset_comparator(cmp_start);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic wait_done(input int limit);
        int n = 0;
        while (cal_done !== 1'b1 && n < limit) begin
            @(sampled);
            n++;
        end
        check(cal_done === 1'b1, "calibration did not finish");
        @(sampled);
    endtask

    task automatic wait_trials(input int wanted);
        int n = 0;
        while (trials < wanted && cal_done !== 1'b1 && n < CASE_CLOCKS) begin
            @(sampled);
            n++;
        end
        check(trials >= wanted, $sformatf("only %0d trials", trials));
    endtask

    task automatic wait_since(input int clock);
        int n = 0;
        while (!(ramp_is_full && !reset && since == clock) && n < CASE_CLOCKS) begin
            @(sampled);
            n++;
        end
        check(n < CASE_CLOCKS, $sformatf("full ramp clock %0d not reached", clock));
    endtask

    task automatic hold_reset();
        @(sampled);
        #(PERIOD / 8) rst_n = 1'b0;
        @(sampled);
    endtask

    // a right code has an exact crossing interval of 69 to 71 clocks. the count
    // resolves one clock, which is wider than a trim step, so a search can end
    // two codes above the code nearest to right_code
    function automatic logic near_right(int code, real right_code);
        real low, high;
        low  = 70.0 * (100.0 + right_code) / 71.0 - 100.0;
        high = 70.0 * (100.0 + right_code) / 69.0 - 100.0;
        return code >= $ceil(low) - 1 && code <= $floor(high) + 1;
    endfunction

    // full search on a part whose right code is right_code
    task automatic search_case(input string name, input real right_code, input real lat,
                               input real cref, input logic gate, input logic cmp_start);
        int nearest, code;
        begin_case(name);
        unit_slope = part(right_code);
        latency    = lat;
        cref_delay = cref;
        and_gate   = gate;
        power_up(cmp_start);
        wait_done(CASE_CLOCKS);
        nearest = $rtoi(right_code + 0.5);
        code    = trim;
        check(cal_fault === 1'b0, "CAL_FAULT on a part inside the trim range");
        check(trials == 6 && verifies == 1,
              $sformatf("%0d trials and %0d verify ramps", trials, verifies));
        check(verify_count >= 69 && verify_count <= 71,
              $sformatf("verify count %0d", verify_count));
        check(near_right(code, right_code),
              $sformatf("code %0d for a right code of %0.2f", code, right_code));
        $display("    right code %5.2f  code %2d (%+0d from nearest)  verify count %0d",
                 right_code, code, code - nearest, verify_count);
        hold_reset();
        end_case();
    endtask

    // first trial at code 32 with a crossing interval of span clocks, first
    // crossing at the given phase of the clock period
    task automatic first_trial(input real span, input real phase);
        real to_low, offset;
        unit_slope  = 0.70 / (span * PERIOD * 132.0);
        to_low      = (TAP_LOW - start_level) / (unit_slope * 132.0);
        offset      = phase * PERIOD - (to_low - $floor(to_low / PERIOD) * PERIOD);
        start_delay = (offset < 0.0) ? offset + PERIOD : offset;
        trials      = 0;
        first_count = -1;
        power_up(1'b0);
        wait_trials(1);
        @(sampled);
    endtask

    task automatic decision_case(input string name, input real span, input int wanted,
                                 input logic [5:0] next_trim);
        begin_case(name);
        first_trial(span, 0.5);
        check(first_count == wanted, $sformatf("count %0d, expected %0d", first_count, wanted));
        check(second_trim == next_trim, $sformatf("second trial %0d, expected %0d", second_trim, next_trim));
        hold_reset();
        end_case();
    endtask

    task automatic sweep_case(input string name, input real span, input int low, input int high);
        int seen_low = 0, seen_high = 0;
        begin_case(name);
        for (int i = 0; i < 20; i++) begin
            defaults();
            and_gate   = i[0];
            latency    = 10.0 + 7.0 * i;
            cref_delay = 50.0 + 30.0 * i;
            first_trial(span, (i + 0.37) / 20.0);
            check(first_count == low || first_count == high,
                  $sformatf("count %0d at phase step %0d", first_count, i));
            if (first_count == low) seen_low++;
            if (first_count == high) seen_high++;
            hold_reset();
        end
        check(seen_low > 0 && seen_high > 0,
              $sformatf("sweep gave %0d counts of %0d and %0d of %0d", seen_low, low, seen_high, high));
        end_case();
    endtask

    task automatic calibrate_normal();
        unit_slope = part(32.0);
        power_up(1'b0);
        wait_done(CASE_CLOCKS);
        check(cal_fault === 1'b0, "calibration before the run failed");
    endtask

    // RECAL raised for one clock, sampled at the given clock of a full ramp
    task automatic recal_case(input string name, input int clock);
        int searches_before;
        begin_case(name);
        calibrate_normal();
        run = 1'b1;
        wait_since(30);
        wait_since(clock - 1);
        searches_before = searches;
        recal = 1'b1;
        @(sampled);
        recal = 1'b0;
        wait_since(0);
        wait_done(CASE_CLOCKS);
        check(searches == searches_before + 1, "RECAL did not start exactly one search");
        check(cal_fault === 1'b0, "recalibration failed");
        wait_since(2);
        hold_reset();
        end_case();
    endtask

    // RUN falls at the given clock of a full ramp, rises again 20 clocks after the stop
    task automatic run_case(input string name, input int clock);
        int held_before;
        begin_case(name);
        calibrate_normal();
        run = 1'b1;
        wait_since(30);
        wait_since(clock - 1);
        run = 1'b0;
        wait_since(104);
        held_before = held_clocks;
        repeat (20) @(sampled);
        check(held_clocks - held_before == 20, "output not held while RUN is low");
        run = 1'b1;
        wait_since(50);
        hold_reset();
        end_case();
    endtask

    task automatic fault_case(input string name, input int limit);
        wait_done(limit);
        check(cal_fault === 1'b1, "CAL_FAULT not set");
        $display("    code %2d  verify count %0d", trim, verify_count);
    endtask

    task automatic run_cases();
        #1 rst_n = 1'b0;
        #1 check_reset_values("at power-on");
        case_start_clock = clocks;
        case_start_failures = failures;
        repeat (3) @(sampled);
        end_case();

        // normal searches over the trim range
        search_case("search_c1p3",   1.3, 150.0, 300.0, 1'b0, 1'b0);
        search_case("search_c12p6", 12.6,  20.0, 100.0, 1'b1, 1'b0);
        search_case("search_c32",   32.0, 150.0, 700.0, 1'b0, 1'b0);
        search_case("search_c44p4", 44.4,  80.0, 300.0, 1'b1, 1'b0);
        search_case("search_c57p8", 57.8, 150.0, 450.0, 1'b0, 1'b0);
        search_case("search_c62p4", 62.4, 120.0, 300.0, 1'b0, 1'b0);

        // a latch left high at 1.15 V, from power-up and from every previous trial
        search_case("stale_high_gated", 27.7, 150.0, 300.0, 1'b0, 1'b1);
        search_case("stale_high_and",   27.7, 150.0, 300.0, 1'b1, 1'b1);

        begin_case("chatter_at_low_tap");
        unit_slope = part(35.2);
        chatter    = 0.025;
        cref_delay = 700.0;
        power_up(1'b0);
        wait_done(CASE_CLOCKS);
        check(cal_fault === 1'b0 && trials == 6, "search with a noisy first crossing");
        $display("    code %2d  verify count %0d", trim, verify_count);
        hold_reset();
        end_case();

        // decisions at counts of 69, 70 and 71
        decision_case("decide_69", 69.4, 69, 6'b010000);
        decision_case("decide_70", 69.8, 70, 6'b110000);
        decision_case("decide_71", 70.6, 71, 6'b110000);

        // first crossing swept over one clock period
        sweep_case("phase_sweep_69p5", 69.5, 69, 70);
        sweep_case("phase_sweep_70p5", 70.5, 70, 71);

        // RECAL and RUN around a full ramp
        recal_case("recal_early",       5);
        recal_case("recal_middle",     52);
        recal_case("recal_before_stop", 103);
        recal_case("recal_at_stop",     104);
        run_case("run_low_early",       5);
        run_case("run_low_middle",     52);
        run_case("run_low_before_stop", 103);
        run_case("run_low_at_stop",     104);

        begin_case("recal_in_reset");
        calibrate_normal();
        run = 1'b1;
        wait_since(104);
        repeat (3) @(sampled);
        check(reset === 1'b1 && cal_done === 1'b1, "full ramp reset after the stop");
        recal = 1'b1;
        @(sampled);
        recal = 1'b0;
        wait_since(103);
        check(cal_done === 1'b1, "RECAL served before the stop");
        repeat (3) @(sampled);
        check(cal_done === 1'b0, "RECAL not served at the stop");
        wait_done(CASE_CLOCKS);
        check(searches == 1 && cal_fault === 1'b0, "recalibration after a RECAL in reset");
        hold_reset();
        end_case();

        begin_case("recal_while_held");
        calibrate_normal();
        run = 1'b1;
        wait_since(20);
        run = 1'b0;
        wait_since(110);
        recal = 1'b1;
        @(sampled);
        recal = 1'b0;
        check(cal_done === 1'b0 && reset === 1'b1, "RECAL not served while held");
        wait_done(CASE_CLOCKS);
        check(searches == 1 && cal_fault === 1'b0, "recalibration while held");
        hold_reset();
        end_case();

        begin_case("recal_in_search");
        unit_slope = part(20.5);
        power_up(1'b0);
        wait_trials(2);
        repeat (30) @(sampled);
        recal = 1'b1;
        repeat (3) @(sampled);
        recal = 1'b0;
        wait_done(CASE_CLOCKS);
        check(trials == 6 && verifies == 1 && searches == 0, "RECAL disturbed the search");
        repeat (20) @(sampled);
        check(cal_done === 1'b1 && reset === 1'b1, "RECAL during the search was kept");
        hold_reset();
        end_case();

        // parts outside the trim range, then full ramps that must not be valid
        begin_case("too_fast");
        unit_slope = part(-12.0);
        power_up(1'b0);
        fault_case("too_fast", CASE_CLOCKS);
        check(trim == 6'd0, "code of a part that is too fast");
        run = 1'b1;
        wait_since(0);
        wait_since(104);
        wait_since(50);
        check(full_ramps >= 2, "full ramps after a failed calibration");
        hold_reset();
        end_case();

        begin_case("too_slow");
        unit_slope = part(76.0);
        power_up(1'b0);
        fault_case("too_slow", CASE_CLOCKS);
        check(trim == 6'd63, "code of a part that is too slow");
        hold_reset();
        end_case();

        begin_case("no_crossing");
        unit_slope = 0.0;
        power_up(1'b0);
        fault_case("no_crossing", CASE_CLOCKS);
        check(verify_count == 255 && trim == 6'd63, "no crossing keeps every bit");
        hold_reset();
        end_case();

        begin_case("stalls_below_tap");
        ceiling = 1.0;
        power_up(1'b0);
        fault_case("stalls_below_tap", CASE_CLOCKS);
        check(verify_count == 255 && trim == 6'd63, "a stalled ramp keeps every bit");
        hold_reset();
        end_case();

        begin_case("start_above_tap");
        start_level = 0.50;
        power_up(1'b0);
        fault_case("start_above_tap", 100);
        check(trials == 0 && count == 8'd0 && trim == 6'd0, "search did not stop at the first trial");
        hold_reset();
        end_case();

        // loaded codes
        begin_case("loaded_good");
        unit_slope = part(32.3);
        trim_load  = 1'b1;
        trim_in    = 6'd33;
        power_up(1'b0);
        wait_done(400);
        check(cal_fault === 1'b0 && trials == 1 && verifies == 1, "loaded search from a good code");
        check(verify_count >= 69 && verify_count <= 71, $sformatf("verify count %0d", verify_count));
        $display("    code %2d  verify count %0d", trim, verify_count);
        hold_reset();
        end_case();

        begin_case("loaded_drifted");
        unit_slope = 0.96 * part(32.0);
        trim_load  = 1'b1;
        trim_in    = 6'd32;
        power_up(1'b0);
        fault_case("loaded_drifted", 400);
        check(trials == 1 && verifies == 1 && verify_count > 71, "drifted code not flagged by the verify ramp");
        hold_reset();
        end_case();

        begin_case("loaded_blank");
        unit_slope = part(32.0);
        trim_load  = 1'b1;
        trim_in    = 6'd0;
        power_up(1'b0);
        fault_case("loaded_blank", 400);
        check(trials == 1 && verifies == 1, "blank store: one trial and a verify");
        hold_reset();
        end_case();

        // asynchronous reset inside a trial ramp
        begin_case("reset_in_ramp");
        unit_slope = part(32.0);
        power_up(1'b0);
        wait_trials(1);
        repeat (40) @(sampled);
        #(PERIOD / 3) rst_n = 1'b0;
        #1 check_reset_values("just after RST_N fell inside a ramp");
        repeat (2) @(sampled);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (3) @(sampled);
        check(known(), "unknown output after RST_N rose");
        wait_done(CASE_CLOCKS);
        check(cal_fault === 1'b0, "search after a reset inside a ramp");
        hold_reset();
        end_case();
    endtask

    // RST_N from time 0, then again inside a full ramp
    task automatic run_reset_test();
        begin_case("reset_test");
        rst_n = 1'b0;
        #1 check_reset_values("at time 0");
        repeat (4) @(sampled);
        calibrate_normal();
        run = 1'b1;
        wait_since(60);
        #(PERIOD / 3) rst_n = 1'b0;
        #1 check_reset_values("just after RST_N fell inside a full ramp");
        repeat (2) @(sampled);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (20) @(sampled);
        check(known(), "unknown output after RST_N rose");
        hold_reset();
        end_case();
    endtask

    initial begin
        string test;
        if (!$value$plusargs("test=%s", test))
            test = "cases";
        defaults();
        scoreboard_clear();
        if (test == "reset")
            run_reset_test();
        else if (test == "cases")
            run_cases();
        else
            $fatal(1, "matramp_ctrl_tb: unknown test %s", test);
        $display("matramp_ctrl_tb: %0d checks, %0d failures, %0d clocks", checks, failures, clocks);
        $display("logic: failures = %0d", failures);
        $display("logic: reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
