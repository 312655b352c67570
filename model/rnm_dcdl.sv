// -----------------------------------------------------------------------------
// rnm_dcdl.sv   delay line from its code table
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_dcdl (
    input  logic       in,
    input  real        in_at,
    input  logic [7:0] code,
    output logic       out,
    output real        out_at
);

    import model_params::*;

    real delay;
    real exact;

    initial begin
        out    = 1'b0;
        out_at = 0.0;
    end

    // out(t) = in(t - table(code)), code taken at the input edge
    always @(in) begin
        if ($isunknown(code)) begin
            out <= 1'bx;
        end else begin
            delay = dcdl_table_ps(code);
            exact = $realtime + delay;
            if (in === 1'b1 && in_at > $realtime - 1.0) exact = in_at + delay;
            if (exact < $realtime) exact = $realtime;
            if (in === 1'b1) out_at <= #(exact - $realtime) exact;
            out <= #(exact - $realtime) in;
        end
    end

endmodule
