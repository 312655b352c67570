// -----------------------------------------------------------------------------
// rnm_driver.sv   retimer and eight slice windows onto the pads
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_driver (
    input  logic       enable,
    input  logic [7:0] d,
    input  logic [7:0] ph,
    input  real        ph_at [8],
    output int         data_count,
    output real        data_at    [64],
    output real        data_step  [64],
    output int         clock_count,
    output real        clock_at   [64],
    output real        clock_step [64]
);

    import model_params::*;

    localparam int DEPTH = 64;

    logic [7:0] captured;
    logic [7:0] sent;
    real        data_level;
    real        clock_level;

    initial begin
        data_count  = 0;
        clock_count = 0;
        captured    = '0;
        sent        = '0;
        data_level  = 0.0;
        clock_level = 0.0;
    end

    // transitions of the source behind Rs, level vdrv * bit, newest last
    task add(bit is_clock, real at, real level);
        if (is_clock) begin
            if (level == clock_level) return;
            clock_at[clock_count % DEPTH]   = at;
            clock_step[clock_count % DEPTH] = level - clock_level;
            clock_level                     = level;
            clock_count                     = clock_count + 1;
        end else begin
            if (level == data_level) return;
            data_at[data_count % DEPTH]   = at;
            data_step[data_count % DEPTH] = level - data_level;
            data_level                    = level;
            data_count                    = data_count + 1;
        end
    endtask

    // data source = vdrv * bit k from ph(k) to ph(k+1), clock source = vdrv
    // from ph0 to ph4
    //
    // The word launched on one ph0 is captured on the next and sent in the
    // period after that. The pads are followed only while enabled, because
    // they cost run time.
    for (genvar k = 0; k < 8; k++) begin : g_slice
        always @(posedge ph[k]) if (enable === 1'b1) begin
            if (k == 0) begin
                sent     = captured;
                captured = $isunknown(d) ? 8'h00 : d;
                add(1'b1, ph_at[0], vdrv);
            end
            if (k == 4) add(1'b1, ph_at[4], 0.0);
            add(1'b0, ph_at[k], sent[k] ? vdrv : 0.0);
        end
    end

endmodule
