// PUMOB buffer real-number model
`timescale 1ns/1ps

module pumob_model #(
    // follower, from the OTA's block runs
    parameter real GM       = 0.0,    // small-signal transconductance (S)
    parameter real ROUT     = 0.0,    // output resistance (ohm)
    parameter real COUT     = 0.0,    // capacitance of the output node, compensation included (F)
    parameter real COUT_TRIM = 0.0,   // the same in trim mode, with the compensation switched out (F)
    parameter real A_FAST   = 0.0,    // share of the current that reaches the output without the mirror doublet
    parameter real TAU_D    = 0.0,    // doublet's pole, on the rest of the current (s)
    parameter real TAU2     = 0.0,    // non-dominant pole, on the whole output current (s)
    parameter real ISOURCE  = 0.0,    // largest current into the output node (A)
    parameter real ISINK    = 0.0,    // largest current out of it (A)
    parameter real VOUT0    = 0.0,    // output level at which the offsets were measured (V)

    // offset and trim DAC, as shifts of the follower's output
    parameter real VOS      = 0.0,    // input offset at code 100000 (V)
    parameter real STEP     = 0.0,    // average DAC step (V per code)
    parameter real HALF     = 0.0,    // half-step cell, on in trim mode (V)

    // switches, comparator and common mode
    parameter real RPAD_SW  = 0.0,    // sw_pad on-resistance (ohm)
    parameter real VTRIP_UP = 0.0,    // Schmitt trip on a rising input (V)
    parameter real VTRIP_DN = 0.0,    // Schmitt trip on a falling input (V)
    parameter real VCM      = 0.0,    // common mode in trim mode (V)
    parameter real VDD      = 0.0,    // analog supply (V)

    // pad load
    parameter real RLOAD    = 50.0,
    parameter real CLOAD    = 20e-12,

    // time step of the integration (ns)
    parameter real DT_NS    = 0.1
) (
    input  logic       en,
    input  logic       trim,
    input  logic [3:0] ch_en,
    input  logic [5:0] dac,
    input  real        in0,
    input  real        in1,
    input  real        in2,
    input  real        in3,
    output real        out,
    output real        pad,
    output logic       cmp
);

    localparam real DT = DT_NS * 1e-9;

    // A testbench may move the offset between searches.
    real vos = VOS;

    real vp, vn, vd, offset;
    real target, mirrored, current;
    real pad_cap;
    real held, node_cap;
    logic was_trim;
    real a11, a12, a22, b1, b2, det, rs;
    logic normal;

    initial begin
        if (GM <= 0 || ROUT <= 0 || COUT <= 0 || COUT_TRIM <= 0 || COUT_TRIM > COUT || TAU2 <= 0 || TAU_D <= 0 || A_FAST <= 0 || A_FAST > 1 ||
            ISOURCE <= 0 || ISINK <= 0 ||
            STEP == 0 || RPAD_SW <= 0 || VDD <= 0 || VOUT0 <= 0 || VCM <= 0 || VTRIP_DN <= 0 ||
            VTRIP_UP <= VTRIP_DN)
            $fatal(1, "pumob_model: a parameter is missing or out of range");
        out = VOUT0;
        held = VOUT0;
        was_trim = 1'b0;
        pad_cap = 0.0;
        pad = 0.0;
        current = 0.0;
        mirrored = 0.0;
        cmp = 1'b0;
    end

    assign normal = en & ~trim;

    // Integrate one step
    always #(DT_NS) begin
        // pick the inputs
        if (trim) begin
            vp = VCM;
            vn = VCM;
        end else begin
            vp = ch_en[0] ? in0 : ch_en[1] ? in1 : ch_en[2] ? in2 : ch_en[3] ? in3 : out;
            vn = out;
        end

        // offset with the DAC's correction
        offset = vos + STEP * ($itor(dac) - 32.0) + (trim ? HALF : 0.0);
        vd = en ? vp - vn + offset : 0.0;

        // limit the current at the slew rates
        if (vd >= 0)
            target = ISOURCE * $tanh(GM * vd / ISOURCE);
        else
            target = ISINK * $tanh(GM * vd / ISINK);
        if (!en)
            target = 0.0;

        // lag part of it by the doublet, then all of it by the second pole
        mirrored = (mirrored + (1.0 - A_FAST) * target * DT / TAU_D) / (1.0 + DT / TAU_D);
        current = (current + (A_FAST * target + mirrored) * DT / TAU2) / (1.0 + DT / TAU2);

        // reconnect the compensation after trim mode, sharing its held charge with out
        if (was_trim && !trim)
            out = (COUT_TRIM * out + (COUT - COUT_TRIM) * held) / COUT;
        was_trim = trim;
        node_cap = trim ? COUT_TRIM : COUT;

        // solve the output and pad nodes by backward Euler
        rs = RPAD_SW + RLOAD;
        a11 = node_cap / DT + 1.0 / ROUT;
        b1 = node_cap / DT * out + current + VOUT0 / ROUT;
        if (normal) begin
            a11 = a11 + 1.0 / rs;
            a12 = -1.0 / rs;
            a22 = CLOAD / DT + 1.0 / rs;
            b2 = CLOAD / DT * pad_cap;
            det = a11 * a22 - a12 * a12;
            out = (b1 * a22 - a12 * b2) / det;
            pad_cap = (a11 * b2 - a12 * b1) / det;
            pad = pad_cap + (out - pad_cap) * RLOAD / rs;
        end else begin
            // the pad is released and keeps its charge
            out = b1 / a11;
            pad = pad_cap;
        end

        // clip at the rails
        if (out > VDD)
            out = VDD;
        if (out < 0.0)
            out = 0.0;
        if (!trim)
            held = out;

        // compare with hysteresis, low while unpowered
        if (!(en & trim))
            cmp = 1'b0;
        else if (out > VTRIP_UP)
            cmp = 1'b1;
        else if (out < VTRIP_DN)
            cmp = 1'b0;
    end

endmodule
