// PUMOB model trim search
`timescale 1ns/1ps

module pumob_model_trim_tb;

    `include "model_parameters.svh"
    `include "model_offsets.svh"

    localparam int HALF_PERIOD = 25_000;

    logic       clk = 1'b0;
    logic       en;
    logic       trim_mode;
    logic [1:0] sel = 2'd0;
    logic [5:0] trim_code = 6'b100000;
    logic       cmp;
    logic [3:0] ch_en;
    logic       trim;
    logic       enable;
    logic [5:0] dac;
    logic [5:0] trim_result;
    real        source = 1.2;
    real        out, pad;

    pumob_ctrl ctrl (
        .clk, .en, .trim_mode, .sel, .trim_code, .cmp,
        .ch_en, .trim, .enable, .dac, .trim_result
    );

    // The open-loop output settles within a few microseconds of each edge. A 100 ns step prints the
    // same level at every trial as a 10 ns step, in a tenth of the time.
    pumob_model #(
        .GM(P_GM), .ROUT(P_ROUT), .COUT(P_COUT), .COUT_TRIM(P_COUT_TRIM), .A_FAST(P_A_FAST), .TAU_D(P_TAU_D), .TAU2(P_TAU2),
        .ISOURCE(P_ISOURCE), .ISINK(P_ISINK), .VOUT0(P_VOUT0), .VOS(P_VOS), .STEP(P_STEP), .HALF(P_HALF),
        .RPAD_SW(P_RPAD_SW), .VTRIP_UP(P_VTRIP_UP), .VTRIP_DN(P_VTRIP_DN), .VCM(P_VCM), .VDD(P_VDD),
        .DT_NS(100.0)
    ) model (
        .en(enable), .trim, .ch_en, .dac,
        .in0(source), .in1(source), .in2(source), .in3(source),
        .out, .pad, .cmp
    );

    initial begin
        // Drive en and trim_mode low from unknown, because Icarus clears the registers only on an
        // edge of their asynchronous reset.
        #1;
        en = 1'b0;
        trim_mode = 1'b0;

        // enable
        #10_000 en = 1'b1;

        // one search for each injected offset
        // Normal mode between searches clears the search register and the comparator, as it does
        // before a search on the chip.
        for (int index = 0; index < OFFSETS; index++) begin
            model.vos = P_VOS + injected(index);
            #10_000 trim_mode = 1'b1;
            #HALF_PERIOD;
            $display("model_search_offset_v = %.9g", injected(index));

            // print each trial as the edge reads it
            for (int edge_count = 1; edge_count <= 6; edge_count++) begin
                $display("model_search_trial = %0d", dac);
                $display("model_search_out_v = %.6f", out);
                $display("model_search_cmp = %0d", cmp);
                clk = 1'b1;
                #HALF_PERIOD clk = 1'b0;
                #HALF_PERIOD;
            end

            $display("model_search_code = %0d", trim_result);
            trim_mode = 1'b0;
        end

        $display("model search done");
        $finish;
    end

endmodule
