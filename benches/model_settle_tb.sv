// PUMOB model step settling
`timescale 1ns/1ps

module pumob_model_settle_tb;

    `include "model_parameters.svh"

    logic       en = 1'b1;
    logic       trim = 1'b0;
    logic [3:0] ch_en = 4'b0001;
    logic [5:0] dac = 6'b100000;
    real        source = 0.5;
    real        out, pad;
    logic       cmp;
    integer     wave;

    pumob_model #(
        .GM(P_GM), .ROUT(P_ROUT), .COUT(P_COUT), .COUT_TRIM(P_COUT_TRIM), .A_FAST(P_A_FAST), .TAU_D(P_TAU_D), .TAU2(P_TAU2),
        .ISOURCE(P_ISOURCE), .ISINK(P_ISINK), .VOUT0(P_VOUT0), .VOS(P_VOS), .STEP(P_STEP), .HALF(P_HALF),
        .RPAD_SW(P_RPAD_SW), .VTRIP_UP(P_VTRIP_UP), .VTRIP_DN(P_VTRIP_DN), .VCM(P_VCM), .VDD(P_VDD),
        .DT_NS(0.1)
    ) model (
        .en(en), .trim(trim), .ch_en(ch_en), .dac(dac),
        .in0(source), .in1(0.0), .in2(0.0), .in3(0.0),
        .out(out), .pad(pad), .cmp(cmp)
    );

    // Drive the settle bench's source, 0.5 V to 1.5 V and back with 10 ns edges
    always #0.1 begin
        if ($realtime < 1000.0)
            source = 0.5;
        else if ($realtime < 1010.0)
            source = 0.5 + ($realtime - 1000.0) / 10.0;
        else if ($realtime < 9000.0)
            source = 1.5;
        else if ($realtime < 9010.0)
            source = 1.5 - ($realtime - 9000.0) / 10.0;
        else
            source = 0.5;
    end

    // Write the step as ngspice's wrdata would
    initial begin
        wave = $fopen("settle_model.txt", "w");
        $fdisplay(wave, "time v(src) v(pad)");
        repeat (17000) begin
            #1;
            $fdisplay(wave, "%.9e %.9e %.9e", $realtime * 1e-9, source, pad);
        end
        $fclose(wave);
        $display("model step done");
        $finish;
    end

endmodule
