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

    // d_k = T0/8 + s * (node_offset_ps[k] + sum_b (bit_b(trim_k) - bit_b(32)) * w[6k+b]),
    // T0 = 1/f, s = T0 * ref_mhz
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
        for (int node = 0; node < 8; node++) begin
            code        = trim[TRIM_BITS * node +: TRIM_BITS];
            extra[node] = node_offset_ps[node];
            if ($isunknown(code)) begin
                unknown_trims = unknown_trims + 1;
                code          = 6'd32;
            end
            for (int bit_index = 0; bit_index < TRIM_BITS; bit_index++)
                extra[node] += (real'(code[bit_index]) - real'((32 >> bit_index) & 1))
                               * trim_bit_ps[TRIM_BITS * node + bit_index];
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
