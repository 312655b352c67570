// -----------------------------------------------------------------------------
// cicada8_lane.sv   control and data logic of one lane
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module cicada8_lane #(
    parameter logic [6:0] SEED = 7'h7f
) (
    // clocks and reset
    input  logic        clk250,
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        ph2,
    input  logic        mux_c,

    // detectors
    input  logic        pll_early,
    input  logic        pll_late,
    input  logic        dll_early,
    input  logic        dll_late,

    // ring DAC
    output logic [5:0]  dac_b,
    output logic [14:0] dac_u,
    output logic        dac_p,

    // trims
    output logic [47:0] trim,

    // calibration path
    output logic [2:0]  mux_sel,
    output logic        cal_park,
    output logic [7:0]  dcdl_code,

    // data to the retimer
    output logic [7:0]  d,

    // register bus
    input  logic [7:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    input  logic        bus_re,
    output logic [15:0] bus_rdata,
    output logic        bus_err,

    // status pins
    output logic        cal_ok,
    output logic        trim_sat,
    output logic        cal_busy
);

    // resets
    logic [3:0]  sync250;
    logic        rst250_n;
    logic        clear_n;
    logic [1:0]  sync125;
    logic        rst125_n;
    logic        ref_rst_n;
    logic        ph2_rst_n;
    logic        mux_rst_n;

    // clocks and data
    logic        div;
    logic        clk125;
    logic [15:0] word;

    // detectors
    logic [1:0]  pll_sample;
    logic [1:0]  dll_sample;
    logic [1:0]  pll_sync;
    logic [1:0]  dll_sync;

    // frequency counter and fll
    logic        count_start;
    logic [1:0]  count_window;
    logic        count_done;
    logic [11:0] count;
    logic        fll_search;
    logic        fll_check;
    logic        fll_searching;
    logic [9:0]  fll_code;
    logic        fll_done;
    logic        fll_match;
    logic [11:0] lock_count;

    // loop
    logic        loop_run;
    logic        loop_freeze;
    logic        loop_load;
    logic [9:0]  load_code;
    logic [9:0]  code;
    logic [5:0]  binary;
    logic [14:0] unary;
    logic        busy_last;
    logic [9:0]  found_code;

    // sequencer
    logic [47:0] cal_trim;
    logic [2:0]  cal_mux;
    logic [7:0]  cal_dcdl;
    logic        cal_parked;
    logic        fail;
    logic        locked;
    logic [2:0]  step;
    logic [4:0]  timeouts;
    logic [2:0]  passes;
    logic [7:0]  dcdl_avg;
    logic [95:0] k_sums;
    logic [15:0] cycles;

    // registers
    logic        start;
    logic        cal_en;
    logic        auto_start;
    logic        fll_en;
    logic        pll_en;
    logic        code_ovr;
    logic        trim_ovr;
    logic        dll_ovr;
    logic [7:0]  ki;
    logic [9:0]  code_set;
    logic [7:0]  dcdl_set;
    logic [2:0]  mux_set;
    logic        park_set;
    logic [47:0] trim_set;

    // ---------------------------------------------------------------------------
    // resets and clocks
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) sync250 <= '0;
        else        sync250 <= {sync250[2:0], 1'b1};
    end
    assign rst250_n = sync250[1];

    // The other domains are cleared from the last flop of the fast
    // synchroniser. It follows rst_n at once, and it falls from unknown on the
    // first fast clock in reset, so domains whose clock stops (the reference
    // when absent, mux_c while parked) still start known in simulation.
    assign clear_n = sync250[3];

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) div <= 1'b0;
        else           div <= ~div;
    end
    assign clk125 = div;

    always_ff @(posedge clk125 or negedge clear_n) begin
        if (!clear_n) sync125 <= '0;
        else          sync125 <= {sync125[0], 1'b1};
    end
    assign rst125_n = sync125[1];

    reset_sync u_ref_reset (.clk(ref_clk), .clear_n(clear_n), .rst_n(ref_rst_n));
    reset_sync u_ph2_reset (.clk(ph2),     .clear_n(clear_n), .rst_n(ph2_rst_n));
    reset_sync u_mux_reset (.clk(mux_c),   .clear_n(clear_n), .rst_n(mux_rst_n));

    // ---------------------------------------------------------------------------
    // data path
    // ---------------------------------------------------------------------------
    prbs7 #(.SEED(SEED)) u_prbs7 (
        .clk   (clk125),
        .rst_n (rst125_n),
        .word  (word)
    );

    // div is high in the fast cycle that ends on the slow clock's falling edge
    ser2to1 u_ser2to1 (
        .clk   (clk250),
        .rst_n (rst250_n),
        .load  (div),
        .word  (word),
        .data  (d)
    );

    // ---------------------------------------------------------------------------
    // detector samplers
    // ---------------------------------------------------------------------------
    always_ff @(posedge ph2 or negedge ph2_rst_n) begin
        if (!ph2_rst_n) pll_sample <= '0;
        else            pll_sample <= {pll_late, pll_early};
    end

    always_ff @(posedge mux_c or negedge mux_rst_n) begin
        if (!mux_rst_n) dll_sample <= '0;
        else            dll_sample <= {dll_late, dll_early};
    end

    sync2 #(.WIDTH(2)) u_pll_sync (.clk(clk250), .rst_n(rst250_n), .in(pll_sample),
                                   .out(pll_sync));
    sync2 #(.WIDTH(2)) u_dll_sync (.clk(clk250), .rst_n(rst250_n), .in(dll_sample),
                                   .out(dll_sync));

    // ---------------------------------------------------------------------------
    // frequency lock
    // ---------------------------------------------------------------------------
    freq_count u_freq_count (
        .clk       (clk250),
        .rst_n     (rst250_n),
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .start     (count_start),
        .window    (count_window),
        .busy      (),
        .done      (count_done),
        .count     (count)
    );

    fll u_fll (
        .clk          (clk250),
        .rst_n        (rst250_n),
        .search       (fll_search),
        .check        (fll_check),
        .searching    (fll_searching),
        .code         (fll_code),
        .done         (fll_done),
        .match        (fll_match),
        .last_count   (lock_count),
        .count_start  (count_start),
        .count_window (count_window),
        .count_done   (count_done),
        .count        (count)
    );

    // ---------------------------------------------------------------------------
    // loop filter and DAC lines
    // ---------------------------------------------------------------------------
    // the register code holds the loop only while no calibration runs
    assign loop_load = fll_searching || (code_ovr && !cal_busy);
    assign load_code = fll_searching ? fll_code : code_set;

    bbpi u_bbpi (
        .clk       (clk250),
        .rst_n     (rst250_n),
        .run       (loop_run),
        .freeze    (loop_freeze),
        .load      (loop_load),
        .load_code (load_code),
        .early     (pll_sync[0]),
        .late      (pll_sync[1]),
        .ki        (ki),
        .code      (code),
        .p         (dac_p)
    );

    dac_encode u_dac_encode (.code(code), .binary(binary), .unary(unary));

    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            dac_b <= 6'd0;
            dac_u <= 15'h00ff;
        end else begin
            dac_b <= binary;
            dac_u <= unary;
        end
    end

    // ---------------------------------------------------------------------------
    // calibration
    // ---------------------------------------------------------------------------
    cal_seq u_cal_seq (
        .clk         (clk250),
        .rst_n       (rst250_n),
        .start       (start),
        .cal_en      (cal_en),
        .auto_start  (auto_start),
        .fll_en      (fll_en),
        .pll_en      (pll_en),
        .pll_early   (pll_sync[0]),
        .pll_late    (pll_sync[1]),
        .dll_early   (dll_sync[0]),
        .dll_late    (dll_sync[1]),
        .fll_search  (fll_search),
        .fll_check   (fll_check),
        .fll_done    (fll_done),
        .fll_match   (fll_match),
        .loop_run    (loop_run),
        .loop_freeze (loop_freeze),
        .trim        (cal_trim),
        .mux_sel     (cal_mux),
        .dcdl_code   (cal_dcdl),
        .park        (cal_parked),
        .busy        (cal_busy),
        .cal_ok      (cal_ok),
        .trim_sat    (trim_sat),
        .fail        (fail),
        .locked      (locked),
        .step        (step),
        .timeouts    (timeouts),
        .passes      (passes),
        .dcdl_avg    (dcdl_avg),
        .k_sums      (k_sums),
        .cycles      (cycles)
    );

    // integral code at the end of each calibration
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            busy_last  <= 1'b0;
            found_code <= '0;
        end else begin
            busy_last <= cal_busy;
            if (busy_last && !cal_busy)
                found_code <= code;
        end
    end

    // register overrides apply only while no calibration runs
    assign trim      = (trim_ovr && !cal_busy) ? trim_set : cal_trim;
    assign mux_sel   = (dll_ovr  && !cal_busy) ? mux_set  : cal_mux;
    assign dcdl_code = (dll_ovr  && !cal_busy) ? dcdl_set : cal_dcdl;
    assign cal_park  = (dll_ovr  && !cal_busy) ? park_set : cal_parked;

    // ---------------------------------------------------------------------------
    // registers
    // ---------------------------------------------------------------------------
    regs u_regs (
        .clk        (clk125),
        .rst_n      (rst125_n),
        .bus_addr   (bus_addr),
        .bus_wdata  (bus_wdata),
        .bus_we     (bus_we),
        .bus_re     (bus_re),
        .bus_rdata  (bus_rdata),
        .bus_err    (bus_err),
        .start      (start),
        .cal_en     (cal_en),
        .auto_start (auto_start),
        .fll_en     (fll_en),
        .pll_en     (pll_en),
        .code_ovr   (code_ovr),
        .trim_ovr   (trim_ovr),
        .dll_ovr    (dll_ovr),
        .ki         (ki),
        .code_set   (code_set),
        .dcdl_set   (dcdl_set),
        .mux_set    (mux_set),
        .park_set   (park_set),
        .trim_set   (trim_set),
        .cal_ok     (cal_ok),
        .trim_sat   (trim_sat),
        .cal_busy   (cal_busy),
        .fail       (fail),
        .locked     (locked),
        .step       (step),
        .timeouts   (timeouts),
        .passes     (passes),
        .code       (code),
        .found_code (found_code),
        .dcdl_avg   (dcdl_avg),
        .count      (lock_count),
        .cycles     (cycles),
        .trim       (cal_trim),
        .k_sums     (k_sums)
    );

endmodule
