// -----------------------------------------------------------------------------
// rnm_bbpd.sv   bang-bang detector with its valid window
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_bbpd #(
    parameter bit DLL = 1'b0
) (
    input  logic a,
    input  real  a_at,
    input  logic b,
    input  real  b_at,
    output logic early,
    output logic late,
    output real  window_from,
    output real  window_to
);

    import model_params::*;

    int  generation;
    real t_first;
    real offset_ps;
    real resolve_ps;

    // The hold stage powers up holding a definite decision, here late.
    initial begin
        early       = 1'b0;
        late        = 1'b1;
        generation  = 0;
        window_from = -1.0;
        window_to   = -1.0;
        wait (loaded);
        offset_ps  = DLL ? dll_offset_ps : pll_offset_ps;
        resolve_ps = bbpd_resolve_ps;
    end

    task automatic publish(int own, real at, bit decision);
        if (at > $realtime) #(at - $realtime);
        if (own == generation) begin
            early = decision;
            late  = !decision;
        end
    endtask

    // early = (t_a - t_b < offset), unknown from the first rise until
    // resolve_ps after the decision.
    //
    // The latch starts to move at the first rise and has settled only
    // resolve_ps after the second one (or after the first, when the second
    // comes later than that), so the outputs are X over that span.
    task rise(bit is_a, real at, logic other_level, real other_at);
        bit decision;
        if (other_level !== 1'b1) begin
            generation  = generation + 1;
            t_first     = at;
            window_from = at;
            window_to   = at + resolve_ps;
            early       = 1'bx;
            late        = 1'bx;
            fork
                publish(generation, at + resolve_ps, is_a);
            join_none
        end else if (at < t_first + resolve_ps) begin

            // b leads a by offset at the flip
            decision   = is_a ? (at - other_at < offset_ps) : (other_at - at < offset_ps);
            generation = generation + 1;
            window_to  = at + resolve_ps;
            fork
                publish(generation, at + resolve_ps, decision);
            join_none
        end
    endtask

    always @(posedge a) rise(1'b1, a_at, b, b_at);
    always @(posedge b) rise(1'b0, b_at, a, a_at);

endmodule
