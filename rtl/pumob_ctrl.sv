// PUMOB mode decode and trim search
`timescale 1ns/1ps

module pumob_ctrl (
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

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       search_run;
    logic [5:0] code;
    logic [5:0] trial;
    logic [5:0] decided;

    // Decode the mode without the clock
    // enable is set in a process, not by a plain assign, because Icarus merges an output
    // port that only copies an input, and d_cosim then never sees the output change.
    always_comb begin
        enable = en;
        trim = en & trim_mode;
        for (int i = 0; i < 4; i++)
            ch_en[i] = en & ~trim_mode & (sel == 2'(i));
    end

    assign search_run = en & trim_mode;

    // Select the DAC code
    // The code is forced to zero while disabled, so that an unknown trim_code never reaches an output.
    assign dac = en ? (trim_mode ? code : trim_code) : 6'b000000;

    // Decide one bit a clock
    // The search register rests at the first trial, so 100000 reaches the DAC as soon as trim_mode
    // rises, and the first rising edge decides bit 5. trim_mode has a setup time to clk and is not
    // synchronised, since its release also clears the search.
    assign decided = cmp ? (code & ~trial) : code;

    always_ff @(posedge clk or negedge search_run) begin
        if (!search_run) begin
            code  <= MID_SCALE;
            trial <= MID_SCALE;
        end else if (trial != 6'b000000) begin
            code  <= decided | (trial >> 1);
            trial <= trial >> 1;
        end
    end

    // Keep the result of a complete search
    // Bit 0 is decided on the sixth edge, which also writes the result.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            trim_result <= MID_SCALE;
        else if (trial[0])
            trim_result <= decided;
    end

endmodule
