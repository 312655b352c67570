// -----------------------------------------------------------------------------
// logic_bench.sv   self-checking bench of the lane logic on the model
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_bench;

    import model_params::*;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    localparam logic [7:0] CTRL     = 8'h00;
    localparam logic [7:0] KI       = 8'h01;
    localparam logic [7:0] CODE_SET = 8'h02;
    localparam logic [7:0] DLL_SET  = 8'h03;
    localparam logic [7:0] TRIM_SET = 8'h04;
    localparam logic [7:0] STATUS   = 8'h10;
    localparam logic [7:0] CODE     = 8'h11;
    localparam logic [7:0] DCDL_AVG = 8'h12;
    localparam logic [7:0] TRIM     = 8'h18;
    localparam logic [7:0] K_SUM    = 8'h20;

    // control bits
    localparam logic [15:0] START     = 16'h0001;
    localparam logic [15:0] RUN       = 16'h001e;
    localparam logic [15:0] CODE_OVR  = 16'h0020;
    localparam logic [15:0] DLL_OVR   = 16'h0080;
    localparam logic [15:0] CLEAR_ERR = 16'h8000;

    // steps as read in the status register
    localparam int STEP_LOCK    = 1;
    localparam int STEP_MEASURE = 2;
    localparam int STEP_AVERAGE = 3;
    localparam int STEP_TRIM    = 4;
    localparam int STEP_RELOCK  = 5;
    localparam int STEP_DONE    = 6;

    // -------------------------------------------------------------------------
    // Limits of the checks
    // -------------------------------------------------------------------------

    localparam real RESET_PS         = 200.0e3;
    localparam real WATCH_PS         = 2.0e6;
    localparam real START_LIMIT_PS   = 2.0e6;
    localparam real CAL_LIMIT_PS     = 70.0e6;
    // The lock check's own window: near lock the pll detector's unresolved
    // samples make the integral code wander by up to 3 LSB over a few
    // hundred periods, so a 64-period mean strays by up to 0.3 %.
    localparam int  SPACING_PERIODS  = 1024;
    localparam real PERIOD_TOLERANCE = 0.0025;     // relocked period against the reference
    localparam int  RECALIBRATIONS   = 30;
    // Drift is the change of the mean over the first and last ten runs. The
    // spans allow what a single run may end on: the trims' one-code limit
    // cycle (each search moves the next nodes by their shares, so the final
    // trims land one code either way of a mean) and the integral code as
    // the loop holds it at the end of RELOCK, up to 4 LSB from where it
    // settles 100 ns later on the coupled model, plus the 1 to 2 LSB by
    // which the trims' cycle moves the period.
    localparam int  DRIFT_RUNS       = 10;
    localparam real CODE_DRIFT       = 1.0;        // integral LSB
    localparam real TRIM_DRIFT       = 0.5;        // trim or dcdl code
    localparam int  CODE_SPAN        = 12;
    localparam int  TRIM_SPAN        = 2;
    localparam int  SIGN_SAMPLES     = 8;
    localparam real SIGN_MARGIN_PS   = 150.0;
    localparam int  PRBS_PERIODS     = 40;
    localparam int  PRBS_BITS        = 254;

    // -------------------------------------------------------------------------
    // Lane on the model
    // -------------------------------------------------------------------------

    logic rst_n;
    logic ring_en;
    logic sample_on_b;
    logic data_check;
    logic bus_err;
    logic cal_ok;
    logic trim_sat;
    logic cal_busy;

    lane_model u_model (
        .rst_n       (rst_n),
        .ring_en     (ring_en),
        .sample_on_b (sample_on_b),
        .data_check  (data_check),
        .bus_err     (bus_err),
        .cal_ok      (cal_ok),
        .trim_sat    (trim_sat),
        .cal_busy    (cal_busy)
    );

    // -------------------------------------------------------------------------
    // Case bookkeeping
    // -------------------------------------------------------------------------

    int cases;
    int failures;

    task automatic report(string name, bit pass, string reason);
        cases = cases + 1;
        if (!pass) failures = failures + 1;
        if (pass) $display("case %s pass %s", name, reason);
        else      $display("case %s fail %s", name, reason);
    endtask

    // a case fails with REASON, or passes with DETAIL when REASON is empty
    task automatic conclude(string name, string reason, string detail);
        if (reason == "") report(name, 1'b1, detail);
        else              report(name, 1'b0, reason);
    endtask

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    // Every output bit of the logic is checked on each ph0 edge while reset
    // is asserted and for WATCH_PS after each release; a bit that is ever X
    // or Z is counted once.

    localparam int OUTPUT_BITS = 110;

    wire [OUTPUT_BITS-1:0] outputs = {
        u_model.dac_b, u_model.dac_u, u_model.dac_p, u_model.trim, u_model.mux_sel,
        u_model.cal_park, u_model.dcdl_code, u_model.d, u_model.bus_rdata, bus_err,
        cal_ok, trim_sat, cal_busy};

    logic [OUTPUT_BITS-1:0] unknown_mask;
    real                    watch_end;

    always @(posedge rst_n) watch_end = $realtime + WATCH_PS;

    always @(posedge u_model.ph[0]) begin
        if (rst_n === 1'b0 || $realtime < watch_end)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_mask[i] = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Multicycle paths
    // -------------------------------------------------------------------------
    // Every register runs on clk250, and the flow's constraints give paths
    // between registers that step every second cycle (slow2) or every fourth
    // (slow4) two cycles, and four between slow4 registers; the frequency
    // count two cycles into the fll's code; and the trims, mux select,
    // delay-line code and park eight cycles to the sequencer's next dll
    // decision. On every edge that takes such a result, each of its sources
    // must have held for that many cycles. Each stored preset must also equal
    // the eight products summed at once, and each fll search must take its
    // nine steps. A preset or search cut short by a reset is not counted.
    // Values are read before the edge's own updates, so a source that differs
    // from its value at the last edge changed on that edge.

    localparam int SLOW2_CYCLES  = 2;
    localparam int SLOW4_CYCLES  = 4;
    localparam int COUNT_CYCLES  = 2;
    localparam int ANALOG_CYCLES = 8;
    localparam int PRESET_STEPS  = 80;
    localparam int SEARCH_STEPS  = 9;

    // sequencer, fll and their neighbours, which step with slow4
    wire [436:0] slow4_sources = {
        u_model.u_lane.u_port.u_cal_seq.state, u_model.u_lane.u_port.u_cal_seq.step,
        u_model.u_lane.u_port.u_cal_seq.trim, u_model.u_lane.u_port.u_cal_seq.k_sums,
        u_model.u_lane.u_port.u_cal_seq.acc, u_model.u_lane.u_port.u_cal_seq.error,
        u_model.u_lane.u_port.u_cal_seq.term, u_model.u_lane.u_port.u_cal_seq.bank,
        u_model.u_lane.u_port.u_cal_seq.k_total, u_model.u_lane.u_port.u_cal_seq.sum,
        u_model.u_lane.u_port.u_cal_seq.dcdl_code, u_model.u_lane.u_port.u_cal_seq.mux_sel,
        u_model.u_lane.u_port.u_cal_seq.wait_count, u_model.u_lane.u_port.u_cal_seq.rounds,
        u_model.u_lane.u_port.u_cal_seq.round_move, u_model.u_lane.u_port.u_cal_seq.step_timer,
        u_model.u_lane.u_port.u_cal_seq.cal_timer, u_model.u_lane.u_port.u_cal_seq.fll_search,
        u_model.u_lane.u_port.u_cal_seq.fll_check, u_model.u_lane.u_port.u_fll.code,
        u_model.u_lane.u_port.u_fll.state, u_model.u_lane.u_port.u_fll.bit_index,
        u_model.u_lane.u_port.u_fll.done, u_model.u_lane.u_port.u_fll.match,
        u_model.u_lane.u_port.u_fll.last_count, u_model.u_lane.u_port.u_fll.count_start,
        u_model.u_lane.u_port.found_code, u_model.u_lane.u_port.busy_last,
        u_model.u_lane.u_port.u_cal_seq.relock, u_model.u_lane.u_port.u_cal_seq.start_last,
        u_model.u_lane.u_port.u_cal_seq.armed, u_model.u_lane.u_port.u_cal_seq.settle_count,
        u_model.u_lane.u_port.u_cal_seq.seen_early, u_model.u_lane.u_port.u_cal_seq.seen_late,
        u_model.u_lane.u_port.u_cal_seq.pair, u_model.u_lane.u_port.u_cal_seq.have_last,
        u_model.u_lane.u_port.u_cal_seq.last_up, u_model.u_lane.u_port.u_cal_seq.collecting,
        u_model.u_lane.u_port.u_cal_seq.samples, u_model.u_lane.u_port.u_cal_seq.search,
        u_model.u_lane.u_port.u_cal_seq.trim_start, u_model.u_lane.u_port.u_cal_seq.moved_from,
        u_model.u_lane.u_port.u_cal_seq.moved_to, u_model.u_lane.u_port.u_cal_seq.judging,
        u_model.u_lane.u_port.u_cal_seq.weighing, u_model.u_lane.u_port.u_cal_seq.move,
        u_model.u_lane.u_port.u_cal_seq.last_pair, u_model.u_lane.u_port.u_cal_seq.pass_end,
        u_model.u_lane.u_port.u_cal_seq.mac_wait, u_model.u_lane.u_port.u_cal_seq.max_move,
        u_model.u_lane.u_port.u_cal_seq.last_move, u_model.u_lane.u_port.u_cal_seq.trial,
        u_model.u_lane.u_port.u_cal_seq.remeasure, u_model.u_lane.u_port.u_cal_seq.passes,
        u_model.u_lane.u_port.u_cal_seq.cal_ok, u_model.u_lane.u_port.u_cal_seq.trim_sat,
        u_model.u_lane.u_port.u_cal_seq.fail, u_model.u_lane.u_port.u_cal_seq.locked,
        u_model.u_lane.u_port.u_cal_seq.timeouts, u_model.u_lane.u_port.u_cal_seq.dcdl_avg,
        u_model.u_lane.u_port.u_cal_seq.cycles, u_model.u_lane.u_port.u_fll.wait_count};

    // registers, their bus inputs, the dll decision and the loop integral,
    // which step with slow2
    wire [153:0] slow2_sources = {
        u_model.u_lane.u_port.u_regs.bus_rdata, u_model.u_lane.u_port.u_regs.bus_err,
        u_model.u_lane.u_port.u_regs.start, u_model.u_lane.u_port.u_regs.ki,
        u_model.u_lane.u_port.u_regs.code_set, u_model.u_lane.u_port.u_regs.trim_set,
        u_model.u_lane.u_port.u_regs.dcdl_set, u_model.u_lane.u_port.u_regs.mux_set,
        u_model.u_lane.u_port.u_regs.park_set, u_model.u_lane.u_port.u_regs.cal_en,
        u_model.u_lane.u_port.u_regs.code_ovr, u_model.u_lane.u_port.u_regs.trim_ovr,
        u_model.u_lane.u_port.u_regs.dll_ovr, u_model.u_lane.u_port.u_regs.auto_start,
        u_model.u_lane.u_port.u_regs.fll_en, u_model.u_lane.u_port.u_regs.pll_en,
        u_model.u_lane.u_port.u_bbpi.code,
        u_model.u_lane.u_port.u_bbpi.fraction, u_model.u_lane.u_port.u_bbpi.pair,
        u_model.u_lane.u_port.u_bbpi.active, u_model.u_lane.u_port.start_last,
        u_model.u_lane.u_port.bus_addr_q, u_model.u_lane.u_port.bus_wdata_q,
        u_model.u_lane.u_port.bus_we_q, u_model.u_lane.u_port.bus_re_q,
        u_model.u_lane.u_port.dll_seen};

    wire [59:0] analog_lines = {u_model.trim, u_model.mux_sel, u_model.dcdl_code,
                                u_model.cal_park};

    logic [436:0] slow4_last;
    logic [153:0] slow2_last;
    logic [59:0]  analog_last;
    logic [11:0]  count_last;
    int           slow4_age;
    int           slow2_age;
    int           analog_age;
    int           count_age;
    int           slow4_edges;
    int           slow2_edges;
    int           slow4_short;
    int           slow2_short;
    int           decisions;
    int           analog_short;
    int           analog_least;
    int           releases;
    int           release_edges;
    int           release_steps;
    int           window_age;
    int           window_edges;
    int           window_short;
    logic [9:0]   window_last;
    int           preset_run;
    int           presets;
    int           presets_cut;
    int           preset_wrong;
    int           search_run;
    int           searches;
    int           searches_cut;
    int           count_short;

    initial begin
        slow4_age    = 0;
        slow2_age    = 0;
        analog_age   = 0;
        count_age    = 0;
        slow4_edges  = 0;
        slow2_edges  = 0;
        slow4_short  = 0;
        slow2_short  = 0;
        decisions    = 0;
        analog_short = 0;
        analog_least = 1 << 30;
        releases      = 0;
        release_edges = 1 << 20;
        release_steps = 0;
        window_age    = 0;
        window_edges  = 0;
        window_short  = 0;
        preset_run   = 0;
        presets      = 0;
        presets_cut  = 0;
        preset_wrong = 0;
        search_run   = 0;
        searches     = 0;
        searches_cut = 0;
        count_short  = 0;
    end

    // preset of one bank from its trim and the K sums, as one sum of eight
    // products
    function automatic int preset_reference(int bank);
        int total      = 0;
        int correction = 0;
        int code;
        for (int n = 0; n < 8; n++)
            total += int'(u_model.u_lane.u_port.u_cal_seq.k_value[n]);
        for (int n = 0; n < 8; n++)
            correction += int'(u_model.u_lane.u_port.u_cal_seq.decouple(3'(bank - n)))
                        * (8 * int'(u_model.u_lane.u_port.u_cal_seq.k_value[(n + 7) % 8]) - total);
        code = int'(u_model.u_lane.u_port.u_cal_seq.levels[bank]) - ((correction + 2048) >>> 12);
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    // A reset clears every register at once, which is no step; the ages
    // restart at the release.
    always @(posedge u_model.ph[0]) begin
        slow4_age  = (slow4_sources !== slow4_last) ? 1 : slow4_age + 1;
        slow2_age  = (slow2_sources !== slow2_last) ? 1 : slow2_age + 1;
        analog_age = (analog_lines !== analog_last) ? 1 : analog_age + 1;
        count_age  = (u_model.u_lane.u_port.count !== count_last) ? 1 : count_age + 1;
        slow4_last  = slow4_sources;
        slow2_last  = slow2_sources;
        analog_last = analog_lines;
        count_last  = u_model.u_lane.u_port.count;
        if (rst_n !== 1'b1 || u_model.u_lane.u_port.rst250_n !== 1'b1) begin
            slow4_age  = 1 << 20;
            slow2_age  = 1 << 20;
            analog_age = 1 << 20;
        end

        // sources held at every edge that takes them
        if (u_model.u_lane.u_port.slow4 === 1'b1) begin
            slow4_edges++;
            if (slow4_age < SLOW4_CYCLES) slow4_short++;
        end
        if (u_model.u_lane.u_port.slow2 === 1'b1) begin
            slow2_edges++;
            if (slow2_age < SLOW2_CYCLES) slow2_short++;
        end

        // a dll decision taken in MEASURE or TRIM, against the last change of
        // the lines it judges
        if (u_model.u_lane.u_port.slow4 === 1'b1 && u_model.u_lane.u_port.u_cal_seq.decide
            && (u_model.u_lane.u_port.u_cal_seq.state == u_model.u_lane.u_port.u_cal_seq.MEASURE
                || u_model.u_lane.u_port.u_cal_seq.state == u_model.u_lane.u_port.u_cal_seq.TRIM)) begin
            decisions++;
            if (analog_age < ANALOG_CYCLES) analog_short++;
            if (analog_age < analog_least)  analog_least = analog_age;
        end

        if (u_model.u_lane.u_port.slow4 === 1'b1) begin
            // preset steps, the first of bank 0 starting a preset
            if (u_model.u_lane.u_port.u_cal_seq.state == u_model.u_lane.u_port.u_cal_seq.PRESET
                && u_model.u_lane.u_port.u_cal_seq.mac_step) begin
                if (u_model.u_lane.u_port.u_cal_seq.term == 4'd0
                    && u_model.u_lane.u_port.u_cal_seq.bank == 3'd0) begin
                    if (preset_run != 0) presets_cut++;
                    preset_run = 0;
                end
                preset_run++;
                if (u_model.u_lane.u_port.u_cal_seq.term == 4'd9) begin
                    if (u_model.u_lane.u_port.u_cal_seq.preset_level
                        !== 6'(preset_reference(u_model.u_lane.u_port.u_cal_seq.bank)))
                        preset_wrong++;
                    if (u_model.u_lane.u_port.u_cal_seq.bank == 3'd7) begin
                        if (preset_run == PRESET_STEPS) presets++;
                        else                            presets_cut++;
                        preset_run = 0;
                    end
                end
            end

            // fll steps, each search started from IDLE
            if (u_model.u_lane.u_port.u_fll.state == u_model.u_lane.u_port.u_fll.IDLE
                && u_model.u_lane.u_port.u_fll.search === 1'b1) begin
                if (search_run != 0) searches_cut++;
                search_run = 0;
            end
            if ((u_model.u_lane.u_port.u_fll.state == u_model.u_lane.u_port.u_fll.COUNTING
                 || u_model.u_lane.u_port.u_fll.state == u_model.u_lane.u_port.u_fll.CHECKING)
                && u_model.u_lane.u_port.u_fll.count_done === 1'b1
                && u_model.u_lane.u_port.u_fll.count_start !== 1'b1) begin
                if (count_age < COUNT_CYCLES) count_short++;
                if (u_model.u_lane.u_port.u_fll.state == u_model.u_lane.u_port.u_fll.COUNTING) begin
                    search_run++;
                    if (u_model.u_lane.u_port.u_fll.bit_index == 4'd0) begin
                        if (search_run == SEARCH_STEPS) searches++;
                        else                            searches_cut++;
                        search_run = 0;
                    end
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Bus and calibration tasks
    // -------------------------------------------------------------------------

    logic [15:0] status;
    int          result_code;
    int          result_trim [8];
    int          result_dcdl_avg;
    real         result_period;
    real         result_spread;
    bit          finished;

    function automatic bit clean(logic [15:0] word);
        return word[0] === 1'b1 && word[1] === 1'b0 && word[4] === 1'b1
            && word[12:8] === 5'd0 && word[7:5] === 3'(STEP_DONE);
    endfunction

    function automatic string status_text(logic [15:0] word);
        return $sformatf("cal_ok %b trim_sat %b fail %b locked %b step %0d timeouts %b",
                         word[0], word[1], word[3], word[4], word[7:5], word[12:8]);
    endfunction

    task automatic hold_reset(real length_ps);
        rst_n = 1'b0;
        #(length_ps);
        rst_n = 1'b1;
    endtask

    // wait for a calibration to start and end, then read its codes
    task automatic finish_calibration(real limit_ps);
        real started;
        finished = 0;
        fork
            wait (cal_busy === 1'b1);
            #(START_LIMIT_PS);
        join_any
        disable fork;
        if (cal_busy !== 1'b1) return;
        started = $realtime;
        fork
            wait (cal_busy === 1'b0);
            #(limit_ps);
        join_any
        disable fork;
        if (cal_busy !== 1'b0) return;
        finished = 1;
        read_result();
    endtask

    task automatic read_result();
        logic [15:0] value;
        u_model.bus_read(STATUS, status);
        u_model.bus_read(CODE, value);
        result_code = value;
        for (int k = 0; k < 8; k++) begin
            u_model.bus_read(TRIM + k, value);
            result_trim[k] = value;
        end
        u_model.bus_read(DCDL_AVG, value);
        result_dcdl_avg = value;
        measure_spacings();
    endtask

    task automatic measure_spacings();
        real spacing [8];
        u_model.clear_spacings();
        u_model.spacing_on = 1;
        wait (u_model.spacing_periods == SPACING_PERIODS);
        u_model.spacing_on = 0;
        result_period = 0.0;
        for (int k = 0; k < 8; k++) begin
            spacing[k]     = u_model.spacing_sum[k] / SPACING_PERIODS;
            result_period += spacing[k];
        end
        result_spread = 0.0;
        for (int k = 0; k < 8; k++)
            if ($abs(spacing[k] - result_period / 8.0) > result_spread)
                result_spread = $abs(spacing[k] - result_period / 8.0);
    endtask

    // Resolution a calibration can reach: each search leaves its own spacing
    // within one LSB, and the banks searched after it move that spacing by
    // their shares, one code each at most in the last pass.
    function automatic real trim_resolution_ps();
        real reach = 1.0;
        for (int d = 1; d < 8; d++) reach += $abs(trim_share[d]);
        return trim_bit_ps[0] * reach;
    endfunction

    // clean status, relocked period and spacing spread of the last run
    function automatic string judge_calibration();
        real reference_ps = 1.0e6 / ref_mhz;
        if (!finished) return "calibration did not finish";
        if (!clean(status)) return status_text(status);
        if ($abs(result_period - reference_ps) > PERIOD_TOLERANCE * reference_ps)
            return $sformatf("relocked period %0.1f ps", result_period);
        if (result_spread > trim_resolution_ps())
            return $sformatf("spread after %0.2f ps, above the trims' resolution", result_spread);
        if (u_model.dll_window_hits != 0)
            return $sformatf("%0d dll detector samples inside the unsettled window",
                             u_model.dll_window_hits);
        if (u_model.u_dac.unknown_captures + u_model.u_ring.unknown_trims != 0)
            return "unknown DAC or trim lines reached the model";
        return "";
    endfunction

    task automatic start_calibration();
        u_model.bus_write(CTRL, RUN | START);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // first calibration after reset
    task automatic case_calibration(string name);
        string reason;
        finish_calibration(CAL_LIMIT_PS);
        reason = judge_calibration();
        conclude(name, reason, $sformatf(
               "code %0d dcdl_avg %0d spread %0.2f ps", result_code, result_dcdl_avg,
               result_spread));
    endtask

    // ring held at a start code by the register override, then calibrated
    task automatic case_acquisition(string name, int start_code);
        string reason;
        u_model.bus_write(CODE_SET, 16'(start_code));
        u_model.bus_write(CTRL, RUN | CODE_OVR);
        #(2.0e6);
        if (u_model.dac_code != start_code) begin
            report(name, 0, $sformatf("ring held at code %0d, not %0d", u_model.dac_code,
                                      start_code));
            u_model.bus_write(CTRL, RUN);
            return;
        end
        u_model.bus_write(CTRL, RUN | START);
        finish_calibration(CAL_LIMIT_PS);
        reason = judge_calibration();
        conclude(name, reason, $sformatf("from code %0d to %0d",
               start_code, result_code));
    endtask

    // delay-line code nearest a delay
    function automatic int dcdl_code_for(real delay_ps);
        int best = 0;
        for (int code = 1; code < 256; code++)
            if ($abs(dcdl_table_ps(code) - delay_ps) < $abs(dcdl_table_ps(best) - delay_ps))
                best = code;
        return best;
    endfunction

    // The dll detector sees early when the line is shorter than the spacing.
    // The logic's synchronised sample is read for every selection and sign.
    task automatic case_dll_sign(string name);
        int  wrong = 0;
        int  hits  = u_model.dll_window_hits;
        real spacing_ps = 1.0e6 / ref_mhz / 8.0;
        u_model.bus_write(CTRL, RUN | DLL_OVR);
        for (int s = 0; s < 8; s++) begin
            for (int sign = 0; sign < 2; sign++) begin
                real delay_ps = spacing_ps + mux_b_ps[(s + 1) % 8] - mux_a_ps[s]
                              + (sign == 0 ? -SIGN_MARGIN_PS : SIGN_MARGIN_PS);
                u_model.bus_write(DLL_SET, {4'd0, 1'b0, 3'(s), 8'(dcdl_code_for(delay_ps))});
                repeat (12) @(posedge u_model.ph[0]);
                for (int n = 0; n < SIGN_SAMPLES; n++) begin
                    @(posedge u_model.ph[0]);
                    #100;
                    if (u_model.u_lane.u_port.dll_seen !== (sign == 0 ? 2'b01 : 2'b10)) begin
                        wrong = wrong + 1;
                        if (wrong == 1)
                            $display("  dll_sign: selection %0d, sign %0d (0 early, 1 late), sample %b",
                                     s, sign, u_model.u_lane.u_port.dll_seen);
                    end
                end
            end
        end
        u_model.bus_write(DLL_SET, 16'h0800);
        u_model.bus_write(CTRL, RUN);
        hits = u_model.dll_window_hits - hits;
        report(name, wrong == 0 && hits == 0, $sformatf(
               "%0d wrong samples of %0d, %0d inside the window", wrong, 16 * SIGN_SAMPLES, hits));
    endtask

    // The dll detector sampled on mux b instead of c reads inside its window,
    // and the bench must see it.
    task automatic case_window(string name);
        int  hits;
        real spacing_ps = 1.0e6 / ref_mhz / 8.0;
        sample_on_b = 1'b1;
        hits        = u_model.dll_window_hits;
        u_model.bus_write(CTRL, RUN | DLL_OVR);
        for (int s = 0; s < 8; s++) begin
            u_model.bus_write(DLL_SET, {4'd0, 1'b0, 3'(s), 8'(dcdl_code_for(
                spacing_ps + mux_b_ps[(s + 1) % 8] - mux_a_ps[s]))});
            repeat (8) @(posedge u_model.ph[0]);
        end
        u_model.bus_write(DLL_SET, 16'h0800);
        u_model.bus_write(CTRL, RUN);
        hits        = u_model.dll_window_hits - hits;
        sample_on_b = 1'b0;
        if (hits > 0)
            report(name, 1'b1, $sformatf("miswired sampler caught, %0d samples inside the window",
                                         hits));
        else
            report(name, 1'b0, "miswired sampler not caught");
        u_model.dll_window_hits = 0;
    endtask

    // writes to status and unmapped addresses set bus_err and change nothing
    function automatic logic [7:0] refused(int i);
        case (i)
            0:       return STATUS;
            1:       return CODE;
            2:       return TRIM;
            3:       return K_SUM;
            4:       return TRIM_SET + 8'd8;
            default: return 8'hff;
        endcase
    endfunction

    // The writable registers are addresses 0 to 11.
    task automatic case_bus_errors(string name);
        logic [15:0] kept [12];
        logic [15:0] value;
        logic [47:0] trim_before;
        string       reason = "";

        for (int i = 0; i < 12; i++) begin
            u_model.bus_read(8'(i), value);
            kept[i] = value;
        end
        trim_before = u_model.trim;
        if (bus_err !== 1'b0) reason = "bus_err set before the case";

        for (int i = 0; i < 6 && reason == ""; i++) begin
            u_model.bus_write(refused(i), 16'ha5a5);
            if (bus_err !== 1'b1)
                reason = $sformatf("write to %h left bus_err clear", refused(i));
            for (int j = 0; j < 12 && reason == ""; j++) begin
                u_model.bus_read(8'(j), value);
                if (value !== kept[j])
                    reason = $sformatf("write to %h changed register %h from %h to %h",
                                       refused(i), j, kept[j], value);
            end
            if (reason == "" && u_model.trim !== trim_before)
                reason = $sformatf("write to %h changed the trims", refused(i));
            u_model.bus_write(CTRL, kept[0] | CLEAR_ERR);
            if (reason == "" && bus_err !== 1'b0)
                reason = "bus_err not cleared by the control register";
        end
        conclude(name, reason, "6 refused writes, none took effect");
    endtask

    // thirty calibrations in a row with no reset between them
    task automatic case_recalibration(string name);
        int    low_code  = 1024;
        int    high_code = -1;
        int    low_trim  [8];
        int    high_trim [8];
        int    low_avg   = 256;
        int    high_avg  = -1;
        real   code_sum  [2];
        real   avg_sum   [2];
        real   trim_sum  [2][8];
        int    group;
        real   drift;
        string reason    = "";
        for (int k = 0; k < 8; k++) begin
            low_trim[k]  = 64;
            high_trim[k] = -1;
        end
        for (int g = 0; g < 2; g++) begin
            code_sum[g] = 0.0;
            avg_sum[g]  = 0.0;
            for (int k = 0; k < 8; k++) trim_sum[g][k] = 0.0;
        end
        for (int run = 0; run < RECALIBRATIONS && reason == ""; run++) begin
            start_calibration();
            finish_calibration(CAL_LIMIT_PS);
            reason = judge_calibration();
            if (reason != "") begin
                reason = $sformatf("run %0d: %s", run + 1, reason);
                break;
            end
            if (result_code < low_code)  low_code  = result_code;
            if (result_code > high_code) high_code = result_code;
            if (result_dcdl_avg < low_avg)  low_avg  = result_dcdl_avg;
            if (result_dcdl_avg > high_avg) high_avg = result_dcdl_avg;
            for (int k = 0; k < 8; k++) begin
                if (result_trim[k] < low_trim[k])  low_trim[k]  = result_trim[k];
                if (result_trim[k] > high_trim[k]) high_trim[k] = result_trim[k];
            end

            // first and last runs
            group = (run < DRIFT_RUNS) ? 0 : (run >= RECALIBRATIONS - DRIFT_RUNS) ? 1 : -1;
            if (group >= 0) begin
                code_sum[group] += result_code;
                avg_sum[group]  += result_dcdl_avg;
                for (int k = 0; k < 8; k++) trim_sum[group][k] += result_trim[k];
            end
        end

        // spans
        if (reason == "" && high_code - low_code > CODE_SPAN)
            reason = $sformatf("code spread over %0d..%0d", low_code, high_code);
        if (reason == "" && high_avg - low_avg > 1)
            reason = $sformatf("dcdl_avg spread over %0d..%0d", low_avg, high_avg);
        for (int k = 0; k < 8 && reason == ""; k++)
            if (high_trim[k] - low_trim[k] > TRIM_SPAN)
                reason = $sformatf("trim %0d spread over %0d..%0d", k, low_trim[k], high_trim[k]);

        // drift of the means
        drift = (code_sum[1] - code_sum[0]) / DRIFT_RUNS;
        if (reason == "" && $abs(drift) > CODE_DRIFT)
            reason = $sformatf("mean code drifted by %0.2f LSB", drift);
        drift = (avg_sum[1] - avg_sum[0]) / DRIFT_RUNS;
        if (reason == "" && $abs(drift) > TRIM_DRIFT)
            reason = $sformatf("mean dcdl_avg drifted by %0.2f", drift);
        for (int k = 0; k < 8 && reason == ""; k++) begin
            drift = (trim_sum[1][k] - trim_sum[0][k]) / DRIFT_RUNS;
            if ($abs(drift) > TRIM_DRIFT)
                reason = $sformatf("mean trim %0d drifted by %0.2f", k, drift);
        end
        conclude(name, reason, $sformatf(
               "%0d runs, code %0d..%0d", RECALIBRATIONS, low_code, high_code));
    endtask

    // reset asserted inside one step, then a clean calibration from reset
    task automatic case_reset_in(string name, int step, real into_ps);
        string reason = "";
        start_calibration();
        fork
            wait (u_model.u_lane.u_port.step == 3'(step));
            #(CAL_LIMIT_PS);
        join_any
        disable fork;
        if (u_model.u_lane.u_port.step != 3'(step)) begin
            report(name, 0, $sformatf("step %0d not reached", step));
            finish_calibration(CAL_LIMIT_PS);
            return;
        end
        #(into_ps);
        if (u_model.u_lane.u_port.step != 3'(step) && step != STEP_AVERAGE)
            reason = $sformatf("step %0d left before the reset", step);
        rst_n = 1'b0;
        #(RESET_PS);
        if (cal_ok !== 1'b0 || trim_sat !== 1'b0 || cal_busy !== 1'b0)
            reason = "status pins not cleared by reset";
        if (u_model.trim !== {8{6'd32}})
            reason = "trims not at mid code in reset";
        rst_n = 1'b1;
        finish_calibration(CAL_LIMIT_PS);
        if (reason == "") reason = judge_calibration();
        conclude(name, reason, "clean calibration after the reset");
    endtask

    // PRBS7 through the driver and channel models to the bench receiver
    task automatic case_prbs(string name);
        int bits;
        int errors;
        data_check = 1'b1;
        repeat (PRBS_PERIODS) @(posedge u_model.ph[0]);
        data_check = 1'b0;
        bits   = u_model.bits_compared;
        errors = u_model.bit_errors + u_model.clock_misses;
        report(name, bits >= PRBS_BITS && errors == 0, $sformatf(
               "%0d bits compared, %0d errors, %0.1f mV least margin", bits, errors,
               u_model.margin_mv));
    endtask

    // a trim range too small for the spread: trim_sat, cal_ok clear
    task automatic case_trim_saturation(string name);
        string reason = "";
        finish_calibration(CAL_LIMIT_PS);
        if (!finished)                   reason = "calibration did not finish";
        else if (trim_sat !== 1'b1)      reason = "trim_sat clear";
        else if (cal_ok !== 1'b0)        reason = "cal_ok set";
        else if (status[1] !== 1'b1 || status[0] !== 1'b0 || clean(status))
            reason = status_text(status);
        conclude(name, reason, status_text(status));
    endtask

    // an absent reference must end LOCK on its time-out
    task automatic case_no_reference(string name);
        string reason = "";
        finish_calibration(CAL_LIMIT_PS);
        if (!finished)                                reason = "no time-out";
        else if (status[8] !== 1'b1 || status[3] !== 1'b1) reason = status_text(status);
        else if (cal_ok !== 1'b0)                     reason = "cal_ok set";
        conclude(name, reason, status_text(status));
    endtask

    // Presets and searches cut by the reset cases number at most those cases.
    localparam int RESET_CASES = 5;

    // sources of the preset held for SLOW4_CYCLES, every stored trim right
    task automatic case_preset_multicycle(string name);
        string reason = "";
        if (presets == 0)
            reason = "no whole preset";
        else if (presets_cut > RESET_CASES)
            reason = $sformatf("%0d presets cut short", presets_cut);
        else if (preset_wrong != 0)
            reason = $sformatf("%0d stored trims differ from the one-cycle sum", preset_wrong);
        conclude(name, reason, $sformatf("%0d presets of %0d steps, trims as summed at once",
                                         presets, PRESET_STEPS));
    endtask

    // every slow4 and slow2 register held for its cycles at every edge that
    // takes it
    task automatic case_slow_multicycle(string name);
        string reason = "";
        if (slow4_edges == 0 || slow2_edges == 0)
            reason = "no slow step seen";
        else if (slow4_short != 0)
            reason = $sformatf("%0d slow4 steps took a source held under %0d cycles",
                               slow4_short, SLOW4_CYCLES);
        else if (slow2_short != 0)
            reason = $sformatf("%0d slow2 steps took a source held under %0d cycles",
                               slow2_short, SLOW2_CYCLES);
        conclude(name, reason, $sformatf(
               "%0d slow4 steps held %0d cycles, %0d slow2 steps held %0d cycles",
               slow4_edges, SLOW4_CYCLES, slow2_edges, SLOW2_CYCLES));
    endtask

    // The slow registers and the frequency counter's clk250 side may leave
    // reset on the first or the second edge after their reset rises (a
    // two-cycle recovery in the flow's constraints), because every enable,
    // the counter's start and its synchronised gate are still low at both
    // edges. Values are read before the edge's own updates.
    localparam int RELEASE_CYCLES = 2;

    always @(posedge u_model.ph[0]) begin
        if (u_model.u_lane.u_port.slow_rst_n !== 1'b1) begin
            release_edges = 0;
        end else begin
            release_edges++;
            if (release_edges == 1)
                releases++;
            if (release_edges <= RELEASE_CYCLES
                && (u_model.u_lane.u_port.slow2 !== 1'b0 || u_model.u_lane.u_port.slow4 !== 1'b0
                    || u_model.u_lane.u_port.loop_slow2 !== 1'b0
                    || u_model.u_lane.u_port.u_regs.u_bank.g_slice[0].u_slice.load !== 1'b0
                    || u_model.u_lane.u_port.u_cal_seq.u_bank.g_slice[0].u_slice.load !== 1'b0
                    || u_model.u_lane.u_port.u_fll.u_bank.g_slice[0].u_slice.load !== 1'b0
                    || u_model.u_lane.u_port.count_start !== 1'b0
                    || u_model.u_lane.u_port.u_freq_count.gate_sync !== 1'b0))
                release_steps++;
        end
    end

    // The reference side's window counter and gate move only on every second
    // reference edge, which the flow's constraints give two reference cycles.
    localparam int WINDOW_CYCLES = 2;

    always @(posedge u_model.u_lane.u_port.ref_clk) begin
        if (u_model.u_lane.u_port.ref_rst_n !== 1'b1) begin
            window_age = 1 << 20;
        end else if ({u_model.u_lane.u_port.u_freq_count.remaining,
                      u_model.u_lane.u_port.u_freq_count.gate_ref} !== window_last) begin
            window_edges++;
            if (window_age < WINDOW_CYCLES) window_short++;
            window_age = 1;
        end else begin
            window_age++;
        end
        window_last = {u_model.u_lane.u_port.u_freq_count.remaining,
                       u_model.u_lane.u_port.u_freq_count.gate_ref};
    end

    // every enable low at the first two edges after each reset release
    task automatic case_release_multicycle(string name);
        string reason = "";
        if (releases < RESET_CASES)
            reason = $sformatf("%0d releases seen", releases);
        else if (release_steps != 0)
            reason = $sformatf("%0d enables high within %0d edges of a release",
                               release_steps, RELEASE_CYCLES);
        conclude(name, reason, $sformatf("%0d releases, enables low for %0d edges after each",
                                         releases, RELEASE_CYCLES));
    endtask

    // the reference window's counter and gate held for WINDOW_CYCLES
    task automatic case_window_multicycle(string name);
        string reason = "";
        if (window_edges == 0)
            reason = "no window counted";
        else if (window_short != 0)
            reason = $sformatf("%0d changes came under %0d reference cycles after the last",
                               window_short, WINDOW_CYCLES);
        conclude(name, reason, $sformatf("%0d changes, each %0d reference cycles or more apart",
                                         window_edges, WINDOW_CYCLES));
    endtask

    // the count held for COUNT_CYCLES before each fll step, nine steps a search
    task automatic case_fll_multicycle(string name);
        string reason = "";
        if (searches == 0)
            reason = "no whole fll search";
        else if (searches_cut > RESET_CASES)
            reason = $sformatf("%0d searches cut short", searches_cut);
        else if (count_short != 0)
            reason = $sformatf("%0d steps or checks read a count held under %0d cycles",
                               count_short, COUNT_CYCLES);
        conclude(name, reason, $sformatf("%0d searches of %0d steps, count held %0d cycles",
                                         searches, SEARCH_STEPS, COUNT_CYCLES));
    endtask

    // trims, mux select, delay-line code and park held for ANALOG_CYCLES
    // before every dll decision
    task automatic case_analog_wait(string name);
        string reason = "";
        if (decisions == 0)
            reason = "no dll decision seen";
        else if (analog_short != 0)
            reason = $sformatf("%0d decisions came under %0d cycles after a change, least %0d",
                               analog_short, ANALOG_CYCLES, analog_least);
        conclude(name, reason, $sformatf("%0d decisions, least %0d cycles after a change",
                                         decisions, analog_least));
    endtask

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    string params_path;
    string run_name;

    initial begin
        cases         = 0;
        failures      = 0;
        rst_n         = 1'b0;
        ring_en       = 1'b0;
        sample_on_b   = 1'b0;
        data_check    = 1'b0;
        watch_end     = 0.0;
        unknown_mask  = '0;
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "logic_bench: no +params=PATH");
        if (!$value$plusargs("run=%s", run_name))       $fatal(1, "logic_bench: no +run=NAME");
        load(params_path);

        // Reset from power-up. The model's own counts of unknown lines start
        // at the release, because the lines are unknown until the reset has
        // reached them at time zero; the output watch covers the reset itself.
        #1000 ring_en = 1'b1;
        #(RESET_PS) rst_n = 1'b1;
        u_model.u_dac.unknown_captures = 0;
        u_model.u_ring.unknown_trims   = 0;

        if (run_name == "typical") begin
            case_calibration("calibration_typical");
            case_acquisition("acquisition_code_0", 0);
            case_acquisition("acquisition_code_1023", 1023);
            case_dll_sign("dll_sign");
            case_window("dll_sampled_on_b");
            case_bus_errors("bus_errors");
            case_reset_in("reset_in_lock", STEP_LOCK, 3.0e6);
            case_reset_in("reset_in_measure", STEP_MEASURE, 2.0e6);
            case_reset_in("reset_in_average", STEP_AVERAGE, 100.0);
            case_reset_in("reset_in_trim", STEP_TRIM, 100.0e3);
            case_reset_in("reset_in_relock", STEP_RELOCK, 1.0e6);
            case_recalibration("thirty_calibrations");
            case_prbs("prbs7_far_end");
            case_preset_multicycle("preset_multicycle");
            case_fll_multicycle("fll_step_multicycle");
            case_slow_multicycle("slow_step_multicycle");
            case_analog_wait("analog_line_wait");
            case_release_multicycle("release_multicycle");
            case_window_multicycle("window_multicycle");
            report("reset_outputs", unknown_mask == '0, $sformatf(
                   "%0d output bits unknown after six resets", $countones(unknown_mask)));
        end else if (run_name == "fast") begin
            case_calibration("ring_8pct_fast");
        end else if (run_name == "slow") begin
            case_calibration("ring_8pct_slow");
        end else if (run_name == "strong") begin
            case_calibration("strong_trim_shares");
        end else if (run_name == "saturating") begin
            case_trim_saturation("trim_range_exceeded");
        end else if (run_name == "absent") begin
            case_no_reference("reference_absent");
        end else begin
            $fatal(1, "logic_bench: unknown run %s", run_name);
        end

        $display("reset_unknown_outputs = %0d", $countones(unknown_mask));
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
