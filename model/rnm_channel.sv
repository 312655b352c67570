// -----------------------------------------------------------------------------
// rnm_channel.sv   far-end pad level by step-response convolution
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module rnm_channel (
    input int  count,
    input real at   [64],
    input real step [64]
);

    import model_params::*;

    localparam int  DEPTH    = 64;
    localparam int  MAX_TAPS = 65536;
    localparam int  BOUNCES  = 8;
    localparam int  GRID     = 8192;
    localparam real GRID_PS  = 2.0;

    int  taps;
    real tap_ps [MAX_TAPS];
    real tap_v  [MAX_TAPS];
    real grid_v [GRID];

    // ramp of drv_edge_ps through one pole of line_tau_ps, unit step
    function automatic real edge_response(real t);
        real ramp = (drv_edge_ps > 1.0) ? drv_edge_ps : 1.0;
        real tau  = line_tau_ps;
        if (t <= 0.0) return 0.0;
        if (t <= ramp) return (t - tau * (1.0 - $exp(-t / tau))) / ramp;
        return 1.0 - tau / ramp * ($exp(-(t - ramp) / tau) - $exp(-t / tau));
    endfunction

    // Default step response: a source of drv_ohm on a line of z0_ohm and
    // line_delay_ps, open at the far end, each arrival 2 Z0/(Rs+Z0) (Rs-Z0)^m/(Rs+Z0)^m
    function automatic real default_step(real t);
        real gamma  = (drv_ohm - z0_ohm) / (drv_ohm + z0_ohm);
        real launch = 2.0 * z0_ohm / (drv_ohm + z0_ohm);
        real sum    = 0.0;
        real weight = launch;
        for (int m = 0; m < BOUNCES; m++) begin
            sum    += weight * edge_response(t - (2 * m + 1) * line_delay_ps);
            weight *= gamma;
        end
        return sum;
    endfunction

    // The step response is sampled once on a 2 ps grid, because the receiver
    // evaluates it thousands of times a period.
    function real step_response(real t);
        real position;
        int  i;
        position = t / GRID_PS;
        if (position <= 0.0) return grid_v[0];
        if (position >= GRID - 1) return grid_v[GRID - 1];
        i = $rtoi(position);
        return grid_v[i] + (grid_v[i + 1] - grid_v[i]) * (position - i);
    endfunction

    // v(t) = sum_i step_i * g(t - t_i) over the source's recent transitions
    //
    // Transitions older than the buffer have settled: the source sat at 0 or
    // vdrv before the oldest one kept, and that level has reached the far end.
    function real level(real t);
        int  oldest;
        real sum;
        oldest = (count > DEPTH) ? count - DEPTH : 0;
        sum    = 0.0;
        if (count > DEPTH && step[oldest % DEPTH] < 0.0)
            sum = -step[oldest % DEPTH] * step_response(1.0e9);
        for (int i = oldest; i < count; i++)
            sum += step[i % DEPTH] * step_response(t - at[i % DEPTH]);
        return sum;
    endfunction

    // channel file: 'time_ps volts' a line, time rising
    task automatic read_taps(string path);
        int    fd;
        int    count;
        string line;
        string rest;
        real   t;
        real   v;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "channel file %s cannot be opened", path);
        taps = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%f %f %s", t, v, rest);
            if (count <= 0) continue;
            if (count != 2) $fatal(1, "channel file %s: unreadable line '%s'", path, line);
            if (taps >= MAX_TAPS) $fatal(1, "channel file %s: more than %0d points", path, MAX_TAPS);
            if (taps > 0 && t <= tap_ps[taps - 1])
                $fatal(1, "channel file %s: time does not rise at '%s'", path, line);
            tap_ps[taps] = t;
            tap_v[taps]  = v;
            taps++;
        end
        $fclose(fd);
        if (taps < 2) $fatal(1, "channel file %s: fewer than two points", path);
    endtask

    // grid from the file, linear between its points and held past its ends,
    // or from the default
    task automatic fill_grid();
        int  i = 0;
        real t;
        for (int n = 0; n < GRID; n++) begin
            t = n * GRID_PS;
            if (!has_channel_file) begin
                grid_v[n] = default_step(t);
            end else begin
                while (i < taps - 2 && tap_ps[i + 1] < t) i++;
                if (t <= tap_ps[0])              grid_v[n] = tap_v[0];
                else if (t >= tap_ps[taps - 1])  grid_v[n] = tap_v[taps - 1];
                else grid_v[n] = tap_v[i] + (tap_v[i + 1] - tap_v[i])
                                 * (t - tap_ps[i]) / (tap_ps[i + 1] - tap_ps[i]);
            end
        end
    endtask

    task automatic start();
        load_data_path();
        if (has_channel_file) read_taps(channel_file);
        fill_grid();
    endtask

endmodule
