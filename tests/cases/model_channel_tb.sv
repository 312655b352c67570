// -----------------------------------------------------------------------------
// model_channel_tb.sv   far-end levels of one source step
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module model_channel_tb;

    import model_params::*;

    int  count = 0;
    real at   [64];
    real step [64];
    string path;

    rnm_channel u_line (.count(count), .at(at), .step(step));

    // one step of vdrv at 1 ns, read 150 ps later, before and on the first
    // arrival, and settled
    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=PATH");
        load(path);
        u_line.start();
        at[0]   = 1000.0;
        step[0] = vdrv;
        count   = 1;
        $display("early = %0.6f", u_line.level(1150.0));
        $display("before = %0.6f", u_line.level(1000.0 + line_delay_ps - 1.0));
        $display("first = %0.6f", u_line.level(1000.0 + line_delay_ps + 6.0 * line_tau_ps
                                                + drv_edge_ps));
        $display("settled = %0.6f", u_line.level(1000.0 + 15000.0));
        $display("vdrv = %0.6f", vdrv);
        $display("launch = %0.6f", 2.0 * z0_ohm / (drv_ohm + z0_ohm));
        $finish;
    end

endmodule
