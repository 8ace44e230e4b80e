// PUMOB control reset testbench
`timescale 1ns/1ps

module sar_reset_tb;

    localparam int HALF_PERIOD = 25_000;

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

    pumob_ctrl ctrl (
        .clk, .en, .trim_mode, .sel, .trim_code, .cmp,
        .ch_en, .trim, .enable, .dac, .trim_result
    );

    // Toggle clk through x
    // Both 0 to x and x to 1 are rising edges in simulation.
    task automatic unknown_cycles(input int count);
        repeat (count) begin
            #(HALF_PERIOD / 2) clk = 1'bx;
            #(HALF_PERIOD / 2) clk = 1'b1;
            #(HALF_PERIOD / 2) clk = 1'bx;
            #(HALF_PERIOD / 2) clk = 1'b0;
        end
    endtask

    // Count unknown output bits
    function automatic int unknown_bits(input bit list);
        logic [17:0] bits;
        string       names [18];
        int          count = 0;

        bits = {ch_en, trim, enable, dac, trim_result};
        for (int index = 0; index < 4; index++)
            names[index] = $sformatf("ch_en[%0d]", 3 - index);
        names[4] = "trim";
        names[5] = "enable";
        for (int index = 0; index < 6; index++) begin
            names[6 + index] = $sformatf("dac[%0d]", 5 - index);
            names[12 + index] = $sformatf("trim_result[%0d]", 5 - index);
        end
        for (int index = 0; index < 18; index++)
            if (bits[17 - index] === 1'bx || bits[17 - index] === 1'bz) begin
                count++;
                if (list)
                    $display("unknown: %s = %b", names[index], bits[17 - index]);
            end
        return count;
    endfunction

    // Check a value after reset
    task automatic expect_value(input string name, input string value, input string expected);
        if (value == expected)
            $display("reset value: %s = %s", name, value);
        else
            $display("wrong reset value: %s = %s, expected %s", name, value, expected);
    endtask

    initial begin
        // Start with every input unknown
        clk = 1'bx;
        en = 1'bx;
        trim_mode = 1'bx;
        sel = 2'bxx;
        trim_code = 6'bxxxxxx;
        cmp = 1'bx;
        unknown_cycles(4);
        $display("unknown before reset: %0d of 18 output bits", unknown_bits(1'b0));

        // Pull en low, the rest still unknown
        en = 1'b0;
        unknown_cycles(2);
        $display("unknown_outputs = %0d", unknown_bits(1'b1));

        expect_value("ch_en", $sformatf("%b", ch_en), "0000");
        expect_value("trim", $sformatf("%b", trim), "0");
        expect_value("enable", $sformatf("%b", enable), "0");
        expect_value("dac", $sformatf("%b", dac), "000000");
        expect_value("trim_result", $sformatf("%b", trim_result), "100000");
        $finish;
    end

endmodule
