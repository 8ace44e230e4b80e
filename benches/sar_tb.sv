// PUMOB trim search testbench
`timescale 1ns/1ps

module sar_tb;

    localparam int HALF_PERIOD = 25_000;
    localparam int PERIOD_LIMIT = 4_000;

    // model parameters from the sar command's block runs
    `include "model_parameters.svh"

    localparam real STEP = P_STEP;
    localparam real HALF = P_HALF;
    localparam real VTRIP_UP = P_VTRIP_UP;
    localparam real VTRIP_DN = P_VTRIP_DN;
    localparam real VDD = P_VDD;

    // Integrate at 10 ns, stable in the model's implicit solve and fast enough for a hundred
    // searches. The search checks that the output still reaches a rail within a period.
    localparam real DT_NS = 10.0;

    // Keep offsets this far from every decision threshold, where the Schmitt hysteresis would make
    // the decision depend on the trial before.
    localparam real GUARD = 0.05 * STEP;

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       clk;
    logic       en;
    logic       trim_mode;
    logic [1:0] sel;
    logic [5:0] trim_code;
    logic       cmp;
    logic [3:0] ch_en;
    logic       trim;
    logic       enable;
    logic [5:0] dac;
    logic [5:0] trim_result;
    real        in0, in1, in2, in3;
    real        out, pad;

    int         checks = 0;
    int         failures = 0;
    string      case_name = "start";
    logic [5:0] partial;

    pumob_ctrl ctrl (
        .clk, .en, .trim_mode, .sel, .trim_code, .cmp,
        .ch_en, .trim, .enable, .dac, .trim_result
    );

    pumob_model #(
        .GM(P_GM), .ROUT(P_ROUT), .COUT(P_COUT), .COUT_TRIM(P_COUT_TRIM), .A_FAST(P_A_FAST), .TAU_D(P_TAU_D), .TAU2(P_TAU2),
        .ISOURCE(P_ISOURCE), .ISINK(P_ISINK), .VOUT0(P_VOUT0), .VOS(0.0), .STEP(STEP), .HALF(HALF),
        .RPAD_SW(P_RPAD_SW), .VTRIP_UP(VTRIP_UP), .VTRIP_DN(VTRIP_DN), .VCM(P_VCM), .VDD(VDD), .DT_NS(DT_NS)
    ) model (
        .en, .trim, .ch_en, .dac, .in0, .in1, .in2, .in3, .out, .pad, .cmp
    );

    // Count checks
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0d ns", case_name, what, $time);
        end
    endtask

    // Predict the search
    function automatic real trial_offset(input real vos, input logic [5:0] code);
        return vos + STEP * ($itor(code) - 32.0) + HALF;
    endfunction

    function automatic logic [5:0] ideal_code(input real vos);
        logic [5:0] code = 6'b000000;
        for (int candidate = 0; candidate < 64; candidate++)
            if (trial_offset(vos, 6'(candidate)) <= 0.0)
                code = 6'(candidate);
        return code;
    endfunction

    function automatic bit clear_of_thresholds(input real vos);
        for (int candidate = 0; candidate < 64; candidate++)
            if (trial_offset(vos, 6'(candidate)) < GUARD && trial_offset(vos, 6'(candidate)) > -GUARD)
                return 1'b0;
        return 1'b1;
    endfunction

    // Check outputs by mode
    task automatic check_normal(input string when);
        check(dac === trim_code, $sformatf("%s: dac %b, trim_code %b", when, dac, trim_code));
        check(ch_en === 4'b0001 << sel, $sformatf("%s: ch_en %b with sel %0d", when, ch_en, sel));
        check(trim === 1'b0 && enable === 1'b1, $sformatf("%s: trim %b enable %b", when, trim, enable));
    endtask

    task automatic check_disabled(input string when);
        check(dac === 6'b000000, $sformatf("%s: dac %b while disabled", when, dac));
        check(ch_en === 4'b0000 && trim === 1'b0 && enable === 1'b0,
              $sformatf("%s: ch_en %b trim %b enable %b while disabled", when, ch_en, trim, enable));
        check(trim_result === MID_SCALE, $sformatf("%s: trim_result %b while disabled", when, trim_result));
    endtask

    // Clock while idle
    // Every edge must leave dac and trim_result as they were.
    task automatic idle_cycles(input int count);
        logic [5:0] held_dac, held_result;
        held_dac = dac;
        held_result = trim_result;
        repeat (count) begin
            #HALF_PERIOD clk = 1'b1;
            #1;
            check(dac === held_dac && trim_result === held_result,
                  $sformatf("idle edge moved dac to %b, trim_result to %b", dac, trim_result));
            #(HALF_PERIOD - 1) clk = 1'b0;
        end
    endtask

    // Run a search from its first trial
    // It starts and ends with clk low, at a falling edge, and the clock runs at 20 kHz unless a
    // stop holds it after edge stop_after, high or low, for stop_periods periods.
    task automatic search(input real lsb, input int edges, input int stop_after, input bit stop_high,
                          input int stop_periods);
        real        vos;
        logic [5:0] code, ideal, start_result;
        bit         high;
        int         bit_index;

        vos = lsb * STEP;
        model.vos = vos;
        check(clear_of_thresholds(vos),
              $sformatf("offset %.3f LSB lies within the hysteresis of a threshold", lsb));
        ideal = ideal_code(vos);
        start_result = trim_result;

        trim_mode = 1'b1;
        #1;
        check(trim === 1'b1 && enable === 1'b1 && ch_en === 4'b0000,
              $sformatf("trim mode decode: trim %b enable %b ch_en %b", trim, enable, ch_en));
        check(dac === MID_SCALE, $sformatf("first trial %b as trim_mode rises", dac));

        code = MID_SCALE;
        for (int count = 1; count <= edges; count++) begin
            // check the trial and its settled decision
            #(count == 1 ? HALF_PERIOD - 1 : HALF_PERIOD);
            bit_index = 6 - count;
            high = trial_offset(vos, code) > 0.0;
            check(dac === code, $sformatf("dac %b before edge %0d, expected trial %b", dac, count, code));
            check(cmp === high, $sformatf("cmp %b before edge %0d at trial %b", cmp, count, code));
            check(high ? out > VTRIP_UP : out < VTRIP_DN,
                  $sformatf("out %.3f V inside the trips before edge %0d", out, count));
            if (trial_offset(vos, code) >= STEP || trial_offset(vos, code) <= -STEP)
                check(high ? out >= VDD - 1e-3 : out <= 1e-3,
                      $sformatf("out %.3f V off the rail before edge %0d", out, count));

            // decide
            clk = 1'b1;
            if (high)
                code[bit_index] = 1'b0;
            if (bit_index > 0)
                code[bit_index - 1] = 1'b1;
            #1;
            check(dac === code, $sformatf("dac %b after edge %0d, expected %b", dac, count, code));
            if (count < 6) begin
                check(trim_result === start_result,
                      $sformatf("trim_result %b written by edge %0d", trim_result, count));
            end else begin
                check(code === ideal, $sformatf("bench search %b against the rounding rule %b", code, ideal));
                check(trim_result === ideal,
                      $sformatf("trim_result %b after the sixth edge, expected %b", trim_result, ideal));
            end

            // hold the clock high or low where asked
            if (count == stop_after && stop_high)
                repeat (2 * stop_periods) begin
                    #HALF_PERIOD;
                    check(dac === code && trim_result === start_result,
                          $sformatf("stopped high: dac %b trim_result %b", dac, trim_result));
                end
            #(HALF_PERIOD - 1) clk = 1'b0;
            if (count == stop_after && !stop_high)
                repeat (2 * stop_periods) begin
                    #HALF_PERIOD;
                    check(dac === code && trim_result === start_result,
                          $sformatf("stopped low: dac %b trim_result %b", dac, trim_result));
                end
        end
        partial = code;
    endtask

    // Leave trim mode, then clock once in normal mode
    // trim_mode falls a quarter period from both clock edges, since it clears the search
    // asynchronously and has no synchroniser.
    task automatic release_trim();
        logic [5:0] held_result;
        held_result = trim_result;
        #(HALF_PERIOD / 2) trim_mode = 1'b0;
        #1;
        check_normal("after trim_mode falls");
        #(HALF_PERIOD / 2 - 1) clk = 1'b1;
        #1;
        check_normal("after the first edge in normal mode");
        check(trim_result === held_result, $sformatf("trim_result %b after the first edge in normal mode",
                                                     trim_result));
        #(HALF_PERIOD - 1) clk = 1'b0;
    endtask

    // Search and trim as the tester does
    task automatic full_search(input real lsb, input string name);
        case_name = name;
        search(lsb, 6, 0, 1'b0, 0);
        trim_code = trim_result;
        release_trim();
    endtask

    // Search against a written code
    task automatic known_search(input real lsb, input logic [5:0] expected, input string name);
        full_search(lsb, name);
        check(ideal_code(lsb * STEP) === expected, $sformatf("rounding rule gives %b, expected %b",
                                                             ideal_code(lsb * STEP), expected));
        check(trim_code === expected, $sformatf("trim_code %b, expected %b", trim_code, expected));
    endtask

    // Watch for a bench that never ends
    initial begin
        repeat (PERIOD_LIMIT) #(2 * HALF_PERIOD);
        $display("FAIL watchdog: no end after %0d clock periods", PERIOD_LIMIT);
        $finish;
    end

    initial begin
        logic [5:0] result;
        real        lsb;

        clk = 1'b0;
        en = 1'b0;
        trim_mode = 1'b0;
        sel = 2'd0;
        trim_code = MID_SCALE;
        in0 = 1.2;
        in1 = 1.0;
        in2 = 1.4;
        in3 = 0.8;

        // Start disabled, then enable
        #HALF_PERIOD;
        case_name = "disabled at start";
        check_disabled("before en");
        idle_cycles(2);
        en = 1'b1;
        #HALF_PERIOD;
        case_name = "enabled";
        check_normal("after en");
        check(trim_result === MID_SCALE, $sformatf("trim_result %b before any search", trim_result));

        // Check the normal mode decode
        case_name = "normal mode decode";
        for (int channel = 0; channel < 4; channel++) begin
            sel = 2'(channel);
            trim_code = 6'b000000;
            #1 check_normal($sformatf("sel %0d, code 000000", channel));
            trim_code = 6'b111111;
            #1 check_normal($sformatf("sel %0d, code 111111", channel));
            trim_code = 6'b010101 << channel[0];
            #1 check_normal($sformatf("sel %0d, code %b", channel, trim_code));
        end
        sel = 2'd0;
        trim_code = MID_SCALE;
        #HALF_PERIOD;

        // Search for every code once
        // The offset sits 0.3 LSB off each code's centre, alternately on either side.
        for (int code = 0; code < 64; code++) begin
            lsb = 32.0 - code + ((code % 2) ? 0.3 : -0.3);
            sel = 2'(code);
            full_search(lsb, $sformatf("code %0d at %.1f LSB", code, lsb));
        end

        // Round near zero
        known_search(0.1, 6'b100000, "rounding at +0.1 LSB");
        known_search(-0.1, 6'b100000, "rounding at -0.1 LSB");
        known_search(0.3, 6'b100000, "rounding at +0.3 LSB");
        known_search(-0.3, 6'b100000, "rounding at -0.3 LSB");
        known_search(0.6, 6'b011111, "rounding at +0.6 LSB");
        known_search(-0.6, 6'b100001, "rounding at -0.6 LSB");
        known_search(0.9, 6'b011111, "rounding at +0.9 LSB");
        known_search(-0.9, 6'b100001, "rounding at -0.9 LSB");

        // Reach both ends and saturate
        known_search(32.0, 6'b000000, "low reach at +32 LSB");
        known_search(-31.0, 6'b111111, "high reach at -31 LSB");
        known_search(32.7, 6'b000000, "just beyond the low reach");
        known_search(-31.7, 6'b111111, "just beyond the high reach");
        known_search(45.0, 6'b000000, "far beyond the low reach");
        known_search(-45.0, 6'b111111, "far beyond the high reach");

        // Clock past the sixth edge
        // The offset moves past the result's threshold, so a seventh decision would clear bit 0.
        case_name = "edges after the sixth";
        search(-9.3, 6, 0, 1'b0, 0);
        result = trim_result;
        model.vos = (-9.3 + 5.0) * STEP;
        idle_cycles(4);
        check(cmp === 1'b1, "cmp not high with the moved offset");
        check(dac === result && trim_result === result,
              $sformatf("dac %b trim_result %b after extra edges, expected %b", dac, trim_result, result));
        trim_code = trim_result;
        release_trim();

        // Abort by trim_mode before each edge
        // The complete search at +10.3 LSB gives 010110, and the cut one at -12.3 LSB heads for 101100.
        for (int abort_edge = 1; abort_edge <= 6; abort_edge++) begin
            full_search(10.3, $sformatf("search before abort at edge %0d", abort_edge));
            result = trim_result;
            case_name = $sformatf("trim_mode low before edge %0d", abort_edge);
            search(-12.3, abort_edge - 1, 0, 1'b0, 0);
            release_trim();
            check(trim_result === result,
                  $sformatf("trim_result %b after the abort, expected %b", trim_result, result));
            check(dac === trim_code, $sformatf("dac %b after the abort, trim_code %b", dac, trim_code));
            idle_cycles(7);
            check(trim_result === result, $sformatf("trim_result %b after idle edges", trim_result));
        end

        // Abort by en before each edge
        for (int abort_edge = 1; abort_edge <= 6; abort_edge++) begin
            full_search(10.3, $sformatf("search before disable at edge %0d", abort_edge));
            case_name = $sformatf("en low before edge %0d", abort_edge);
            search(-12.3, abort_edge - 1, 0, 1'b0, 0);
            #(HALF_PERIOD / 2) en = 1'b0;
            #1;
            check_disabled("after en falls");
            #(HALF_PERIOD / 2 - 1) clk = 1'b1;
            #1;
            check_disabled("after the first edge while disabled");
            #(HALF_PERIOD - 1) clk = 1'b0;
            idle_cycles(6);
            check_disabled("after idle edges");

            // enable again in normal mode
            #(HALF_PERIOD / 2) trim_mode = 1'b0;
            #1 en = 1'b1;
            #1;
            check_normal("after en rises");
            check(trim_result === MID_SCALE, $sformatf("trim_result %b after en rises", trim_result));
            #(HALF_PERIOD / 2 - 2);
            idle_cycles(1);
        end

        // Stop the clock
        // The RTL treats a stop as a pause. dac keeps the partial code and trim_result is not written
        // while the clock is stopped, and if trim_mode stays high the search resumes and writes its
        // result on the sixth edge in all. The comparator keeps its decision meanwhile, so the result
        // is the one an unbroken search gives.
        full_search(20.3, "search before the clock stops");
        case_name = "clock stopped low after edge 3";
        search(-7.6, 6, 3, 1'b0, 4);
        trim_code = trim_result;
        release_trim();
        case_name = "clock stopped high after edge 5";
        search(14.4, 6, 5, 1'b1, 4);
        trim_code = trim_result;
        release_trim();

        // The clock stops and trim mode ends without it, so the search is cut short.
        result = trim_result;
        case_name = "clock stopped, then trim_mode low";
        search(-22.3, 5, 5, 1'b0, 4);
        check(dac === partial, $sformatf("dac %b while stopped, partial code %b", dac, partial));
        release_trim();
        check(trim_result === result, $sformatf("trim_result %b after the stopped search, expected %b",
                                                trim_result, result));
        idle_cycles(7);
        check(trim_result === result, $sformatf("trim_result %b after the clock restarts", trim_result));

        // Cut a search short after a complete one
        full_search(-3.7, "complete search before an incomplete one");
        result = trim_result;
        case_name = "incomplete search after a complete one";
        search(25.4, 5, 0, 1'b0, 0);
        release_trim();
        check(trim_result === result, $sformatf("trim_result %b, expected %b from the complete search",
                                                trim_result, result));
        full_search(-3.7, "complete search after an incomplete one");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
