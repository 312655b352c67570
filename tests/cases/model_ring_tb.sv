// -----------------------------------------------------------------------------
// model_ring_tb.sv   spacings of the ring at a set frequency and trim
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module model_ring_tb;

    import model_params::*;

    logic        en = 1'b0;
    real         freq_mhz;
    logic [47:0] trim;
    logic [7:0]  ph;
    real         ph_at [8];
    int          unknown;
    real         edges [9];
    string       path;

    rnm_ring u_ring (.en(en), .freq_mhz(freq_mhz), .trim(trim), .ph(ph), .ph_at(ph_at),
                     .unknown_trims(unknown));

    // trims at 32 but node 2 at 40, ring at +freq_mhz=
    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=PATH");
        if (!$value$plusargs("freq_mhz=%f", freq_mhz)) $fatal(1, "no +freq_mhz=");
        load(path);
        trim        = {8{6'd32}};
        trim[17:12] = 6'd40;
        #1000 en = 1'b1;
        #50000;
        @(posedge ph[7]);
        for (int k = 0; k < 8; k++) edges[k] = ph_at[k];
        @(posedge ph[0]);
        edges[8] = ph_at[0];
        for (int k = 0; k < 8; k++)
            $display("spacing%0d = %0.4f", k, edges[k + 1] - edges[k]);
        $finish;
    end

endmodule
