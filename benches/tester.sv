// PUMOB production tester stand-in
`timescale 1ns/1ps

module pumob_tester (
    input  logic       function_run,
    input  logic [5:0] trim_result,
    output logic       clk,
    output logic       en,
    output logic       trim_mode,
    output logic [1:0] sel,
    output logic [5:0] trim_code,
    output logic       pad_force,
    output logic [3:0] phase
);

    localparam int unsigned HALF_PERIOD = 25_000;
    localparam int unsigned SEARCH_EDGES = 6;

    localparam logic [3:0] DISABLED = 4'd0;
    localparam logic [3:0] IDLE = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] TRIMMED = 4'd3;
    localparam logic [3:0] CODE_LOW = 4'd4;
    localparam logic [3:0] CODE_HIGH = 4'd5;
    localparam logic [3:0] CHANNEL0 = 4'd6;
    localparam logic [3:0] DONE = 4'd15;

    bit use_function;
    logic [5:0] start_result;
    int unsigned result_edge;

    initial begin
        // Change no output at time zero, since d_cosim can drop changes made then
        #1;
        clk = 1'b0;
        en = 1'b0;
        trim_mode = 1'b0;
        sel = 2'd0;
        trim_code = 6'b100000;
        pad_force = 1'b0;
        phase = DISABLED;

        // Pick the sequence from the plusarg or the select pin
        use_function = $test$plusargs("function") || function_run === 1'b1;
        if (use_function)
            $display("tester: function sequence");
        else
            $display("tester: trim sequence");

        // Enable
        // The function sequence drives the pad through its relay while the macro is disabled.
        if (use_function) begin
            pad_force = 1'b1;
            #(20_000 - 1);
            pad_force = 1'b0;
            en = 1'b1;
            phase = IDLE;
            #20_000;
        end else begin
            en = 1'b1;
            phase = IDLE;
            #(40_000 - 1);
        end

        // Run the search
        // trim_mode leads the first rising edge by half a period, its setup time to clk. The
        // result is read after the sixth edge, and the edge that changed it is reported.
        trim_mode = 1'b1;
        pad_force = use_function;
        phase = SEARCH;
        start_result = trim_result;
        result_edge = 0;
        for (int edge_count = 1; edge_count <= SEARCH_EDGES; edge_count++) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            if (result_edge == 0 && trim_result !== start_result)
                result_edge = edge_count;
        end
        if (result_edge != 0)
            $display("tester: trim_result changed on edge %0d", result_edge);
        else
            $display("tester: trim_result unchanged after %0d edges", SEARCH_EDGES);

        // Stop the clock, then leave trim mode with the result
        #5_000;
        trim_mode = 1'b0;
        pad_force = 1'b0;
        trim_code = trim_result;
        $display("tester: trim_result = %b at %0t ps", trim_result, $time);

        if (use_function) begin
            for (int channel = 0; channel < 4; channel++) begin
                sel = 2'(channel);
                phase = CHANNEL0 + 4'(channel);
                #40_000;
            end
        end else begin
            phase = TRIMMED;
            #30_000;
            trim_code = 6'b000000;
            phase = CODE_LOW;
            #20_000;
            trim_code = 6'b111111;
            phase = CODE_HIGH;
            #20_000;
        end
        phase = DONE;
    end

endmodule

// pumob_ctrl with a clean start for co-simulation
// ivlng sets every input before any process waits, so a low en at time zero resets nothing, and
// d_cosim can drop output changes made at time zero. This wrapper holds the outputs low for the
// first nanosecond and gives en and trim_mode a real falling edge inside it.
module pumob_ctrl_start (
    input  logic       clk,
    input  logic       en,
    input  logic       trim_mode,
    input  logic [1:0] sel,
    input  logic [5:0] trim_code,
    input  logic       cmp,
    output logic [3:0] ch_en,
    output logic       trim,
    output logic       enable,
    output logic [5:0] dac,
    output logic [5:0] trim_result
);

    logic       forcing;
    logic       running;
    logic       ctrl_en;
    logic       ctrl_trim_mode;
    logic [3:0] ctrl_ch_en;
    logic       ctrl_trim;
    logic       ctrl_enable;
    logic [5:0] ctrl_dac;
    logic [5:0] ctrl_trim_result;

    // Pulse the resets
    initial begin
        forcing = 1'b1;
        running = 1'b0;
        #0.5 forcing = 1'b0;
        #0.5 running = 1'b1;
    end

    always_comb begin
        ctrl_en = forcing | (running & en);
        ctrl_trim_mode = forcing | (running & trim_mode);
    end

    pumob_ctrl ctrl (
        .clk, .sel, .trim_code, .cmp,
        .en(ctrl_en),
        .trim_mode(ctrl_trim_mode),
        .ch_en(ctrl_ch_en),
        .trim(ctrl_trim),
        .enable(ctrl_enable),
        .dac(ctrl_dac),
        .trim_result(ctrl_trim_result)
    );

    // Hold the outputs low until running
    always_comb begin
        ch_en = running ? ctrl_ch_en : 4'b0000;
        trim = running & ctrl_trim;
        enable = running & ctrl_enable;
        dac = running ? ctrl_dac : 6'b000000;
        trim_result = running ? ctrl_trim_result : 6'b000000;
    end

endmodule

// Tester and pumob_ctrl side by side in one Icarus run
// libvvp holds one simulation a process, so both modules share one d_cosim instance.
// They are not connected here, and every signal between them passes through the analog deck.
module pumob_ctrl_tester (
    input  logic       clk,
    input  logic       en,
    input  logic       trim_mode,
    input  logic [1:0] sel,
    input  logic [5:0] trim_code,
    input  logic       cmp,
    input  logic       function_run,
    input  logic [5:0] tester_result,
    output logic [3:0] ch_en,
    output logic       trim,
    output logic       enable,
    output logic [5:0] dac,
    output logic [5:0] trim_result,
    output logic       tester_clk,
    output logic       tester_en,
    output logic       tester_trim_mode,
    output logic [1:0] tester_sel,
    output logic [5:0] tester_trim_code,
    output logic       tester_pad_force,
    output logic [3:0] phase
);

    pumob_ctrl_start ctrl (
        .clk, .en, .trim_mode, .sel, .trim_code, .cmp,
        .ch_en, .trim, .enable, .dac, .trim_result
    );

    pumob_tester tester (
        .function_run,
        .trim_result(tester_result),
        .clk(tester_clk),
        .en(tester_en),
        .trim_mode(tester_trim_mode),
        .sel(tester_sel),
        .trim_code(tester_trim_code),
        .pad_force(tester_pad_force),
        .phase
    );

endmodule
