// -----------------------------------------------------------------------------
// rnm_dac.sv   ring DAC, code to ring frequency
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_dac (
    input  logic        ck,
    input  logic [5:0]  b,
    input  logic [14:0] u,
    input  logic        p,
    output real         freq_mhz,
    output int          code,
    output logic        held_p,
    output int          unknown_captures
);

    import model_params::*;

    // f = table(b + 64 * count(u)) + p * kp_mhz, captured on ck
    initial begin
        unknown_captures = 0;
        wait (loaded);
        code     = 0;
        held_p   = 1'b0;
        freq_mhz = dac_table_mhz(0);
    end

    // An unknown line keeps the last code, so the ring runs on, and is
    // counted for the harness to judge.
    always @(posedge ck) begin
        if ($isunknown(b) || $isunknown(u) || $isunknown(p)) begin
            unknown_captures = unknown_captures + 1;
        end else begin
            code     = b + 64 * $countones(u);
            held_p   = p;
            freq_mhz = dac_table_mhz(code) + (p ? kp_mhz : 0.0);
        end
    end

endmodule
