// -----------------------------------------------------------------------------
// rnm_ring.sv   eight-phase ring from the node delay equation
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_ring (
    input  logic        en,
    input  real         freq_mhz,
    input  logic [47:0] trim,
    output logic [7:0]  ph,
    output real         ph_at [8],
    output int          unknown_trims
);

    import model_params::*;

    real t_edge;
    int  k;

    real extra [8];
    real own   [8];

    // d_k = T0/8 + s * (node_offset_ps[k] + sum_d share[d] * own(k - d)),
    // own(m) = sum_b (bit_b(trim_m) - bit_b(32)) * w[6m+b], T0 = 1/f,
    // s = T0 * ref_mhz
    // A bank loads its own node, which delays the edge into it (share[0] = 1)
    // and, through that edge and the stage pair it belongs to, the edges
    // after it (share[1] to share[7], measured).
    function real node_delay(int node);
        real period_ps;
        period_ps = 1.0e6 / freq_mhz;
        return period_ps / 8.0 + period_ps * ref_mhz * 1.0e-6 * extra[node];
    endfunction

    // The trim terms are summed only when a trim changes, because the sum
    // per edge dominated the run time. An unknown trim counts and reads as
    // mid code.
    task sum_trims();
        logic [5:0] code;
        for (int bank = 0; bank < 8; bank++) begin
            code      = trim[TRIM_BITS * bank +: TRIM_BITS];
            own[bank] = 0.0;
            if ($isunknown(code)) begin
                unknown_trims = unknown_trims + 1;
                code          = 6'd32;
            end
            for (int bit_index = 0; bit_index < TRIM_BITS; bit_index++)
                own[bank] += (real'(code[bit_index]) - real'((32 >> bit_index) & 1))
                             * trim_bit_ps[TRIM_BITS * bank + bit_index];
        end
        for (int node = 0; node < 8; node++) begin
            extra[node] = node_offset_ps[node];
            for (int d = 0; d < 8; d++)
                extra[node] += trim_share[d] * own[(node - d + 8) % 8];
        end
    endtask

    initial begin
        wait (loaded);
        sum_trims();
    end

    always @(trim) if (loaded) sum_trims();

    // ph(k+4) is the complement of ph(k): ph0..ph3 low, ph4..ph7 high at rest
    initial begin
        ph            = 8'hf0;
        unknown_trims = 0;
        for (int n = 0; n < 8; n++) ph_at[n] = 0.0;
    end

    // Edge times are kept exact and only the events are rounded to the
    // 1 ps grid, so the period carries no rounding error.
    always begin
        wait (loaded && en === 1'b1);
        t_edge = $realtime;
        k      = 0;
        while (en === 1'b1) begin
            t_edge = t_edge + node_delay(k);
            #(t_edge - $realtime);
            if (en !== 1'b1) break;
            ph_at[k]        = t_edge;
            ph[k]           = 1'b1;
            ph[(k + 4) % 8] = 1'b0;
            k               = (k + 1) % 8;
        end
    end

endmodule
