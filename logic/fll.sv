// -----------------------------------------------------------------------------
// fll.sv   frequency search of the integral code, lock count
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module fll #(
    // cycles with en high between a new code and the next window's request, less one
    parameter int SETTLE = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    // high one cycle ahead of each step
    input  logic        en,
    input  logic        search,
    input  logic        check,
    output logic        searching,
    output logic [9:0]  code,
    output logic        done,
    output logic        match,
    output logic [11:0] last_count,

    // frequency counter
    output logic        count_start,
    output logic [1:0]  count_window,
    input  logic        count_done,
    input  logic [11:0] count
);

    // The search moves the code from 512 by 256, 128, 64, 32, 16, 8, 4, 2 and
    // 1, down on a count above the window's length, up on a count below it, and
    // not at all on a count equal to it. A window of N reference periods counts
    // floor or ceil of N f/fref clk250 cycles, wherever the reference's phase
    // falls, so a count above or below N is always right and a count equal to N
    // says only that the ring is within one count of the reference. One count
    // of a 64-period window is 1.6 %, 21 to 31 codes near lock on the seed
    // models of every corner. While it spans at most 64 codes (a DAC slope of
    // at least 0.025 % a code), the three steps of 256, 128 and 64 codes taken
    // on 64-period windows leave the code within 64 codes of lock, and the six
    // steps of 32 to 1 taken on 256-period windows end within one count of that
    // window, 0.4 %, inside the bang-bang loop's pull-in. The search takes 3 *
    // 64 + 6 * 256 = 1728 periods (6.9 us at 250 MHz). A window of 1024 periods
    // (4.1 us) for every step would take 37 us, past the 20 us time-out of
    // LOCK, so the 1024-period count is kept for the lock check alone, where
    // 1024 +- 1 is 0.1 %.
    localparam logic [1:0] WINDOW_64   = 2'd0;
    localparam logic [1:0] WINDOW_256  = 2'd1;
    localparam logic [1:0] WINDOW_1024 = 2'd2;
    localparam int         FINE_BITS   = 6;
    localparam logic [3:0] FIRST_BIT   = 4'd8;

    // The new code reaches the DAC three clk250 cycles after it is set (bbpi
    // load, output flop, DAC capture on ph0), before the reference side of
    // the counter opens its window.
    localparam logic [2:0] SETTLE_CYCLES = 3'(SETTLE);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, CHECKING} state_t;

    state_t      state;
    logic [3:0]  bit_index;
    logic [2:0]  wait_count;
    logic        coarse;
    logic [11:0] target;
    logic [10:0] weight;
    logic [10:0] step_down;
    logic [10:0] step_up;
    logic [9:0]  stepped;

    assign searching    = (state == SETTLING) || (state == COUNTING);
    assign coarse       = bit_index >= 4'(FINE_BITS);
    assign target       = coarse ? 12'd64 : 12'd256;
    assign count_window = (state == CHECKING) ? WINDOW_1024
                        : coarse ? WINDOW_64 : WINDOW_256;

    // Step of the code, held inside the code range (the steps reach codes 1
    // to 1023 from 512).
    assign weight    = 11'd1 << bit_index;
    assign step_down = {1'b0, code} - weight;
    assign step_up   = {1'b0, code} + weight;

    always_comb begin
        if (count > target)      stepped = step_down[10] ? 10'd0 : step_down[9:0];
        else if (count < target) stepped = step_up[10] ? 10'd1023 : step_up[9:0];
        else                     stepped = code;
    end

    // next values
    state_t      state_next;
    logic [3:0]  bit_index_next;
    logic [2:0]  wait_count_next;
    logic [9:0]  code_next;
    logic        done_next;
    logic        match_next;
    logic [11:0] last_count_next;
    logic        count_start_next;
    logic [33:0] stored;
    (* keep *) state_t      state_pick [2];
    (* keep *) logic [3:0]  bit_index_pick [2];
    (* keep *) logic [2:0]  wait_count_pick [2];
    (* keep *) logic [9:0]  code_pick [2];
    (* keep *) logic        done_pick [2];
    (* keep *) logic        match_pick [2];
    (* keep *) logic [11:0] last_count_pick [2];
    (* keep *) logic        count_start_pick [2];

    // The count's done flag comes late in a step, from a flop that any edge
    // may set, so the next values are formed for both of its states from
    // the registers alone, kept as nets, and the flag only selects. The flag
    // holds until the edge after the counter takes the next start, so a step
    // that still holds count_start takes no count whichever way it selects.
    always_comb begin
        for (int c = 0; c < 2; c++) begin
            state_pick[c]       = state;
            bit_index_pick[c]   = bit_index;
            wait_count_pick[c]  = wait_count;
            code_pick[c]        = code;
            done_pick[c]        = done;
            match_pick[c]       = match;
            last_count_pick[c]  = last_count;
            count_start_pick[c] = count_start;

            done_pick[c]        = 1'b0;
            count_start_pick[c] = 1'b0;
            case (state)
                IDLE: begin
                    if (search) begin
                        state_pick[c]      = SETTLING;
                        bit_index_pick[c]  = FIRST_BIT;
                        code_pick[c]       = 10'd512;
                        wait_count_pick[c] = SETTLE_CYCLES;
                    end else if (check) begin
                        state_pick[c]       = CHECKING;
                        count_start_pick[c] = 1'b1;
                    end
                end

                SETTLING: begin
                    if (wait_count == '0) begin
                        state_pick[c]       = COUNTING;
                        count_start_pick[c] = 1'b1;
                    end else begin
                        wait_count_pick[c] = wait_count - 3'd1;
                    end
                end

                // The count stops two cycles before count_done, and the code
                // and bit index last moved a window ago, so the step is given
                // two cycles in the flow's constraints.
                COUNTING: begin
                    if (c == 1 && !count_start) begin
                        state_pick[c]      = SETTLING;
                        wait_count_pick[c] = SETTLE_CYCLES;
                        bit_index_pick[c]  = bit_index - 4'd1;
                        code_pick[c]       = stepped;
                        if (bit_index == '0) begin
                            state_pick[c] = IDLE;
                            done_pick[c]  = 1'b1;
                        end
                    end
                end

                CHECKING: begin
                    if (c == 1 && !count_start) begin
                        state_pick[c]      = IDLE;
                        done_pick[c]       = 1'b1;
                        last_count_pick[c] = count;
                        match_pick[c]      = (count >= 12'd1023) && (count <= 12'd1025);
                    end
                end
            endcase
        end
    end

    assign state_next       = state_pick[count_done];
    assign bit_index_next   = bit_index_pick[count_done];
    assign wait_count_next  = wait_count_pick[count_done];
    assign code_next        = code_pick[count_done];
    assign done_next        = done_pick[count_done];
    assign match_next       = match_pick[count_done];
    assign last_count_next  = last_count_pick[count_done];
    assign count_start_next = count_start_pick[count_done];

    // registers, loaded on the enable
    step_bank #(
        .WIDTH (34),
        .RESET ({2'(IDLE), FIRST_BIT, 3'd0, 10'd512, 1'b0, 1'b0, 12'd0, 1'b0})
    ) u_bank (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .d     ({state_next, bit_index_next, wait_count_next, code_next, done_next,
                 match_next, last_count_next, count_start_next}),
        .q     (stored)
    );

    assign state       = state_t'(stored[33:32]);
    assign bit_index   = stored[31:28];
    assign wait_count  = stored[27:25];
    assign code        = stored[24:15];
    assign done        = stored[14];
    assign match       = stored[13];
    assign last_count  = stored[12:1];
    assign count_start = stored[0];

endmodule
