// -----------------------------------------------------------------------------
// freq_count.sv   clk250 cycles over a window of reference periods
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module freq_count (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        start,
    input  logic [1:0]  window,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);

    logic        request;
    logic [1:0]  window_held;
    logic        gate_ref;
    logic        gate_sync;
    logic        gate_last;
    logic        finished;
    logic        ready;
    logic        counting;
    logic [3:0]  low;
    logic [3:0]  middle;
    logic [3:0]  top;
    logic        low_full;
    logic        middle_full;
    logic        full;
    logic        request_sync;
    logic        request_last;
    logic        pending;
    logic        ref_div;
    logic [8:0]  remaining;
    logic [8:0]  halves;

    // ---------------------------------------------------------------------------
    // clk250 side
    // ---------------------------------------------------------------------------

    // The window select crosses as a held level. It changes only with the
    // request toggle, and the reference side reads it two reference edges
    // after the toggle at the earliest.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request     <= 1'b0;
            window_held <= 2'd0;
            busy        <= 1'b0;
        end else if (start && !busy) begin
            request     <= ~request;
            window_held <= window;
            busy        <= 1'b1;
        end else if (finished) begin
            busy        <= 1'b0;
        end
    end

    sync2 u_gate_sync (.clk(clk), .rst_n(rst_n), .in(gate_ref), .out(gate_sync));

    // Cycles counted while the synchronised gate is high, in three four-bit
    // parts. Each part's carry comes from flags that mark the parts below it
    // as full, so a step takes only a four-bit increment at the fastest ring.
    // The count stops at 4080 or above.
    assign counting = gate_sync && !full;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_last   <= 1'b0;
            finished    <= 1'b0;
            ready       <= 1'b0;
            low         <= '0;
            middle      <= '0;
            top         <= '0;
            low_full    <= 1'b0;
            middle_full <= 1'b0;
            full        <= 1'b0;
        end else begin
            gate_last <= gate_sync;
            finished  <= busy && !finished && !gate_sync && gate_last;
            if (busy && !finished && !gate_sync && gate_last)
                ready <= 1'b1;
            else if (start && !busy)
                ready <= 1'b0;
            if (gate_sync && !gate_last) begin
                low         <= 4'd1;
                middle      <= '0;
                top         <= '0;
                low_full    <= 1'b0;
                middle_full <= 1'b0;
                full        <= 1'b0;
            end else if (counting) begin
                low      <= low + 4'd1;
                low_full <= (low == 4'he);
                if (low_full) begin
                    middle      <= middle + 4'd1;
                    middle_full <= (middle == 4'he);
                    full        <= (top == 4'hf) && (middle == 4'he);
                    if (middle_full)
                        top <= top + 4'd1;
                end
            end
        end
    end

    // Done holds until the edge after the next start, so that logic on a
    // slower clock sees it. It leaves the ready flop with no gate, because it
    // selects the fll's next values late in a step; the fll, which gives the
    // start, takes no count while its start is high, so the old window's
    // done is never taken for the new window's.
    assign count = {top, middle, low};
    assign done  = ready;

    // ---------------------------------------------------------------------------
    // reference side
    // ---------------------------------------------------------------------------
    sync2 u_request_sync (.clk(ref_clk), .rst_n(ref_rst_n), .in(request),
                          .out(request_sync));

    // window in reference periods, less one, halved
    always_comb begin
        case (window_held)
            2'd0:    halves = 9'd31;
            2'd1:    halves = 9'd127;
            default: halves = 9'd511;
        endcase
    end

    // The gate moves only on every second reference edge (the reference
    // divided by two), and is high for exactly 2 * (halves + 1) periods.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_div      <= 1'b0;
            request_last <= 1'b0;
            pending      <= 1'b0;
            gate_ref     <= 1'b0;
            remaining    <= '0;
        end else begin
            ref_div      <= ~ref_div;
            request_last <= request_sync;
            if (request_sync != request_last)
                pending <= 1'b1;
            if (ref_div) begin
                if (pending && !gate_ref) begin
                    pending   <= 1'b0;
                    gate_ref  <= 1'b1;
                    remaining <= halves;
                end else if (gate_ref) begin
                    if (remaining == '0) gate_ref <= 1'b0;
                    else                 remaining <= remaining - 9'd1;
                end
            end
        end
    end

endmodule
