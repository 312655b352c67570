// -----------------------------------------------------------------------------
// lane_model.sv   lane logic closed around the real-number model
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_model #(
    parameter logic [6:0] SEED         = 7'h7f,
    parameter real        REF_PHASE_PS = 1370.0
) (
    input  logic        rst_n,
    input  logic        ring_en,
    input  logic        sample_on_b,
    input  logic        data_check,

    // status pins
    output logic        bus_err,
    output logic        cal_ok,
    output logic        trim_sat,
    output logic        cal_busy
);

    import model_params::*;

    // -------------------------------------------------------------------------
    // Nets
    // -------------------------------------------------------------------------

    logic        ref_clk;
    real         ref_at;
    logic [7:0]  ph;
    real         ph_at [8];
    real         freq_mhz;
    logic [5:0]  dac_b;
    logic [14:0] dac_u;
    logic        dac_p;
    logic [47:0] trim;
    logic [2:0]  mux_sel;
    logic        cal_park;
    logic [7:0]  dcdl_code;
    logic [7:0]  d;
    logic        mux_a;
    logic        mux_b;
    logic        mux_c;
    real         mux_a_at;
    real         mux_b_at;
    real         mux_c_at;
    logic        line_out;
    real         line_at;
    logic        pll_early;
    logic        pll_late;
    logic        pll_early_seen;
    logic        pll_late_seen;
    logic [15:0] coin;
    logic        dll_early;
    logic        dll_late;
    logic        dll_sample;
    int          dac_code;
    logic        dac_held_p;
    logic [7:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic        bus_we;
    logic        bus_re;
    logic [15:0] bus_rdata;

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    // The reference starts at an arbitrary phase to the ring, REF_PHASE_PS
    // unless +ref_phase_ps= names another. An absent one rests low.

    initial begin
        ref_clk = 1'b0;
        ref_at  = 0.0;
        wait (loaded);
        if (ref_present != 0.0) begin : run_reference
            real t_next;
            if (!$value$plusargs("ref_phase_ps=%f", t_next))
                t_next = REF_PHASE_PS;
            if (t_next < 0.0) $fatal(1, "lane_model: ref_phase_ps %0.1f is negative", t_next);
            forever begin
                #(t_next - $realtime);
                ref_at  = t_next;
                ref_clk = 1'b1;
                #(t_next + 0.5e6 / ref_mhz - $realtime);
                ref_clk = 1'b0;
                t_next  = t_next + 1.0e6 / ref_mhz;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Ring and its DAC
    // -------------------------------------------------------------------------

    rnm_dac u_dac (
        .ck               (ph[0]),
        .b                (dac_b),
        .u                (dac_u),
        .p                (dac_p),
        .freq_mhz         (freq_mhz),
        .code             (dac_code),
        .held_p           (dac_held_p),
        .unknown_captures ()
    );

    rnm_ring u_ring (
        .en            (ring_en),
        .freq_mhz      (freq_mhz),
        .trim          (trim),
        .ph            (ph),
        .ph_at         (ph_at),
        .unknown_trims ()
    );

    // -------------------------------------------------------------------------
    // Detectors and calibration path
    // -------------------------------------------------------------------------

    rnm_bbpd #(.DLL(1'b0)) u_pll_bbpd (
        .a           (ref_clk),
        .a_at        (ref_at),
        .b           (ph[0]),
        .b_at        (ph_at[0]),
        .early       (pll_early),
        .late        (pll_late),
        .window_from (),
        .window_to   ()
    );

    rnm_mux u_mux (
        .ph    (ph),
        .ph_at (ph_at),
        .sel   (mux_sel),
        .park  (cal_park),
        .a     (mux_a),
        .b     (mux_b),
        .c     (mux_c),
        .a_at  (mux_a_at),
        .b_at  (mux_b_at),
        .c_at  (mux_c_at)
    );

    rnm_dcdl u_dcdl (
        .in     (mux_a),
        .in_at  (mux_a_at),
        .code   (dcdl_code),
        .out    (line_out),
        .out_at (line_at)
    );

    rnm_bbpd #(.DLL(1'b1)) u_dll_bbpd (
        .a           (line_out),
        .a_at        (line_at),
        .b           (mux_b),
        .b_at        (mux_b_at),
        .early       (dll_early),
        .late        (dll_late),
        .window_from (),
        .window_to   ()
    );

    // pll sampler caught mid-decision
    // While the loop pulls in, the reference can rise late enough that the
    // pll detector is still resolving at ph2. The sampler flop then settles
    // to either level, and a 16-bit LFSR stands in for the way it falls. Near
    // lock the detector settles well before ph2, and the dll detector's
    // samples are never resolved this way: a dll sample in its window is an
    // error.
    initial coin = 16'hace1;
    always @(posedge ph[2]) coin <= {coin[14:0], coin[15] ^ coin[13] ^ coin[12] ^ coin[10]};
    assign pll_early_seen = (pll_early === 1'bx) ? coin[0]  : pll_early;
    assign pll_late_seen  = (pll_late  === 1'bx) ? ~coin[0] : pll_late;

    // sampling clock of the dll detector, mux b only in the miswired case
    assign dll_sample = sample_on_b ? mux_b : mux_c;

    // -------------------------------------------------------------------------
    // Logic
    // -------------------------------------------------------------------------
    // The logic's clock tree is not modelled: clk250 is ph0 itself, and the
    // DAC still takes each code a full period after its launch.

    cicada8_lane #(.SEED(SEED)) u_lane (
        .clk250    (ph[0]),
        .rst_n     (rst_n),
        .ref_clk   (ref_clk),
        .ph2       (ph[2]),
        .mux_c     (dll_sample),
        .pll_early (pll_early_seen),
        .pll_late  (pll_late_seen),
        .dll_early (dll_early),
        .dll_late  (dll_late),
        .dac_b     (dac_b),
        .dac_u     (dac_u),
        .dac_p     (dac_p),
        .trim      (trim),
        .mux_sel   (mux_sel),
        .cal_park  (cal_park),
        .dcdl_code (dcdl_code),
        .d         (d),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_we    (bus_we),
        .bus_re    (bus_re),
        .bus_rdata (bus_rdata),
        .bus_err   (bus_err),
        .cal_ok    (cal_ok),
        .trim_sat  (trim_sat),
        .cal_busy  (cal_busy)
    );

    // -------------------------------------------------------------------------
    // Register bus
    // -------------------------------------------------------------------------
    // An access is held from just after one ph0 edge to just after the
    // second one, so it spans exactly one edge at which the bus's input
    // flops sample. The registers act on it two cycles after that edge, so
    // every access ends two edges later, where a read takes its data. Only
    // one process of a bench may use the bus.

    initial begin
        bus_addr  = '0;
        bus_wdata = '0;
        bus_we    = 1'b0;
        bus_re    = 1'b0;
    end

    task automatic bus_write(input logic [7:0] address, input logic [15:0] value);
        @(posedge ph[0]);
        #100;
        bus_addr  = address;
        bus_wdata = value;
        bus_we    = 1'b1;
        repeat (2) @(posedge ph[0]);
        #100;
        bus_we    = 1'b0;
        repeat (2) @(posedge ph[0]);
        #100;
    endtask

    task automatic bus_read(input logic [7:0] address, output logic [15:0] value);
        @(posedge ph[0]);
        #100;
        bus_addr = address;
        bus_re   = 1'b1;
        repeat (2) @(posedge ph[0]);
        #100;
        bus_re   = 1'b0;
        repeat (2) @(posedge ph[0]);
        #100;
        value    = bus_rdata;
    endtask

    // -------------------------------------------------------------------------
    // Sampling windows
    // -------------------------------------------------------------------------
    // When a detector's outputs settle, the last edge of its sampler is
    // checked against the window that just closed. A sampler edge at the very
    // instant the window opened counts too, whichever event ran first.

    int  pll_window_hits;
    int  dll_window_hits;
    real pll_sampled_at;
    real dll_sampled_at;

    initial begin
        pll_window_hits = 0;
        dll_window_hits = 0;
        pll_sampled_at  = -1.0e9;
        dll_sampled_at  = -1.0e9;
    end

    always @(posedge ph[2])      pll_sampled_at = $realtime;
    always @(posedge dll_sample) dll_sampled_at = $realtime;

    always @(pll_early) begin
        if (pll_early !== 1'bx && pll_sampled_at >= u_pll_bbpd.window_from - 1.0
            && pll_sampled_at < u_pll_bbpd.window_to)
            pll_window_hits = pll_window_hits + 1;
    end

    always @(dll_early) begin
        if (dll_early !== 1'bx && dll_sampled_at >= u_dll_bbpd.window_from - 1.0
            && dll_sampled_at < u_dll_bbpd.window_to)
            dll_window_hits = dll_window_hits + 1;
    end

    // -------------------------------------------------------------------------
    // Spacings
    // -------------------------------------------------------------------------
    // Sums of each spacing over whole periods, from ph0 to ph0, while
    // spacing_on is set by the harness.

    bit  spacing_on;
    int  spacing_periods;
    real spacing_sum [8];
    real spacing_now [8];

    initial begin
        spacing_on      = 0;
        spacing_periods = 0;
        for (int k = 0; k < 8; k++) spacing_sum[k] = 0.0;
    end

    task automatic clear_spacings();
        spacing_periods = 0;
        for (int k = 0; k < 8; k++) spacing_sum[k] = 0.0;
    endtask

    // dphi(k) = edge of ph(k+1) less edge of ph(k)
    for (genvar k = 0; k < 8; k++) begin : g_spacing
        always @(posedge ph[(k + 1) % 8]) begin
            spacing_now[k] = ph_at[(k + 1) % 8] - ph_at[k];
            if (k == 7) begin
                if (spacing_on) begin
                    for (int n = 0; n < 8; n++) spacing_sum[n] += spacing_now[n];
                    spacing_periods = spacing_periods + 1;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Data path
    // -------------------------------------------------------------------------

    int  data_count;
    real data_at    [64];
    real data_step  [64];
    int  clock_count;
    real clock_at   [64];
    real clock_step [64];

    rnm_driver u_driver (
        .enable      (data_check),
        .d           (d),
        .ph          (ph),
        .ph_at       (ph_at),
        .data_count  (data_count),
        .data_at     (data_at),
        .data_step   (data_step),
        .clock_count (clock_count),
        .clock_at    (clock_at),
        .clock_step  (clock_step)
    );

    rnm_channel u_data_line  (.count(data_count),  .at(data_at),  .step(data_step));
    rnm_channel u_clock_line (.count(clock_count), .at(clock_at), .step(clock_step));

    // -------------------------------------------------------------------------
    // Bench receiver
    // -------------------------------------------------------------------------
    // The far-end clock's rise at vdrv/2 is found in the period of each ph0
    // edge, and bit k is sampled T/16 + k T/8 after it. Each ph0 edge is
    // handled RECEIVE_LAG periods late, when every transition its samples
    // depend on has been sent.

    localparam int  RECEIVE_LAG = 3;
    localparam real SEARCH_PS   = 20.0;

    int         bits_compared;
    int         bit_errors;
    int         clock_misses;
    real        margin_mv;
    int         zeros_before;
    int         seed_bits;
    logic [6:0] expected_state;
    real        ph0_history [8];
    int         ph0_count;
    real        last_crossing;

    initial begin
        bits_compared = 0;
        bit_errors    = 0;
        clock_misses  = 0;
        margin_mv     = 1.0e9;
        seed_bits     = 0;
        ph0_count     = 0;
        last_crossing = -1.0;
    end

    // first time after T0 at which the far-end clock rises through vdrv/2,
    // bracketed on a coarse grid and then halved down to 0.01 ps
    function automatic real clock_crossing(real t0);
        real low  = t0;
        real high = -1.0;
        real middle;
        for (int n = 1; n * SEARCH_PS < 1.0e6 / ref_mhz; n++) begin
            if (u_clock_line.level(t0 + n * SEARCH_PS) >= vdrv / 2.0) begin
                high = t0 + n * SEARCH_PS;
                break;
            end
            low = t0 + n * SEARCH_PS;
        end
        if (high < 0.0) return -1.0;
        while (high - low > 0.01) begin
            middle = (low + high) / 2.0;
            if (u_clock_line.level(middle) >= vdrv / 2.0) high = middle;
            else                                          low  = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // PRBS7 continued from the first seven bits after the leading zeros
    task automatic compare_bit(bit received);
        bit expected;
        if (seed_bits < 7) begin
            if (seed_bits == 0 && !received) return;
            expected_state = {received, expected_state[6:1]};
            seed_bits      = seed_bits + 1;
            return;
        end
        expected       = expected_state[1] ^ expected_state[0];
        expected_state = {expected, expected_state[6:1]};
        bits_compared  = bits_compared + 1;
        if (received != expected) bit_errors = bit_errors + 1;
    endtask

    task automatic receive(real t0);
        real crossing = clock_crossing(t0);
        real period;
        real v;
        if (crossing < 0.0) begin
            clock_misses = clock_misses + 1;
            return;
        end
        if (last_crossing > 0.0) begin
            period = crossing - last_crossing;
            for (int k = 0; k < 8; k++) begin
                v = u_data_line.level(crossing + period / 16.0 + k * period / 8.0);
                if (1.0e3 * (v > vdrv / 2.0 ? v - vdrv / 2.0 : vdrv / 2.0 - v) < margin_mv)
                    margin_mv = 1.0e3 * (v > vdrv / 2.0 ? v - vdrv / 2.0 : vdrv / 2.0 - v);
                compare_bit(v > vdrv / 2.0);
            end
        end
        last_crossing = crossing;
    endtask

    always @(posedge ph[0]) begin
        if (data_check === 1'b1) begin
            ph0_history[ph0_count % 8] = ph_at[0];
            ph0_count                  = ph0_count + 1;
            if (ph0_count > RECEIVE_LAG)
                receive(ph0_history[(ph0_count - 1 - RECEIVE_LAG) % 8]);
        end
    end

    // data path values are needed only when the data path is checked
    initial begin
        wait (loaded && data_check === 1'b1);
        u_data_line.start();
        u_clock_line.start();
    end

endmodule
