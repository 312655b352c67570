// -----------------------------------------------------------------------------
// rnm_mux.sv   calibration mux, three legs with their own delays
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_mux (
    input  logic [7:0] ph,
    input  real        ph_at [8],
    input  logic [2:0] sel,
    input  logic       park,
    output logic       a,
    output logic       b,
    output logic       c,
    output real        a_at,
    output real        b_at,
    output real        c_at
);

    import model_params::*;

    logic leg_out [3];
    real  leg_at  [3];

    // delay of leg 0, 1 or 2 (a, b, c) with ph(node) selected
    function real leg_delay(int leg, int node);
        case (leg)
            0:       return mux_a_ps[node];
            1:       return mux_b_ps[node];
            default: return mux_c_ps[node];
        endcase
    endfunction

    // a = ph(s) + mux_a_ps[s], b = ph(s+1) + mux_b_ps[s+1], c = ph(s+3) + mux_c_ps[s+3]
    for (genvar leg = 0; leg < 3; leg++) begin : g_leg
        localparam int SHIFT = (leg == 2) ? 3 : leg;

        wire [2:0] node = sel + 3'(SHIFT);
        real       exact;

        // a parked mux selects no phase and its outputs rest low
        wire level = (park === 1'b1) ? 1'b0 : ph[node];

        initial begin
            leg_out[leg] = 1'b0;
            leg_at[leg]  = 0.0;
        end

        // A rise that follows a phase edge keeps that edge's exact time; one
        // that follows a change of selection starts now.
        always @(level) begin
            exact = $realtime + leg_delay(leg, node);
            if (level === 1'b1 && ph_at[node] > $realtime - 1.0)
                exact = ph_at[node] + leg_delay(leg, node);
            if (exact < $realtime) exact = $realtime;
            if (level === 1'b1) leg_at[leg] <= #(exact - $realtime) exact;
            leg_out[leg] <= #(exact - $realtime) level;
        end
    end

    assign a    = leg_out[0];
    assign b    = leg_out[1];
    assign c    = leg_out[2];
    assign a_at = leg_at[0];
    assign b_at = leg_at[1];
    assign c_at = leg_at[2];

endmodule
