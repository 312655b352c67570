// -----------------------------------------------------------------------------
// logic_unit_fll_tb.sv   fll search and counter on a frequency stub
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module logic_unit_fll_tb;

    // ring stub, linear in code between F_LOW and F_HIGH (kHz)
    real         f_low  = 178000.0;
    real         f_high = 342000.0;
    real         fixed  = 0.0;
    real         half;

    logic        clk     = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        search  = 1'b0;
    logic        check   = 1'b0;
    logic        count_start;
    logic [1:0]  count_window;
    logic        count_busy;
    logic        count_done;
    logic [11:0] count;
    logic        searching;
    logic [9:0]  code;
    logic        done;
    logic        match;
    logic [11:0] last_count;
    logic        direct_start  = 1'b0;
    logic [1:0]  direct_window = 2'd0;
    time         begun;

    freq_count u_count (
        .clk       (clk),
        .rst_n     (rst_n),
        .ref_clk   (ref_clk),
        .ref_rst_n (rst_n),
        .start     (count_start || direct_start),
        .window    (direct_start ? direct_window : count_window),
        .busy      (count_busy),
        .done      (count_done),
        .count     (count)
    );

    fll dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .en           (1'b1),
        .search       (search),
        .check        (check),
        .searching    (searching),
        .code         (code),
        .done         (done),
        .match        (match),
        .last_count   (last_count),
        .count_start  (count_start),
        .count_window (count_window),
        .count_done   (count_done),
        .count        (count)
    );

    // reference at exactly 250 MHz, its first edge after +ref_delay_ps
    real ref_delay = 0.0;

    initial begin
        void'($value$plusargs("ref_delay_ps=%f", ref_delay));
        #(ref_delay);
        forever #2000 ref_clk = ~ref_clk;
    end

    // ring period follows the code, or a fixed frequency when set
    always begin
        if (fixed > 0.0) half = 5.0e8 / fixed;
        else             half = 5.0e8 / (f_low + (f_high - f_low) * code / 1023.0);
        #(half) clk = ~clk;
    end

    task automatic measure(input logic [1:0] window);
        @(posedge clk);
        direct_window <= window;
        direct_start  <= 1'b1;
        @(posedge clk);
        direct_start  <= 1'b0;
        do @(posedge clk); while (!count_done);
        $display("window %0d count %0d", window, count);
    endtask

    task automatic run_search;
        @(posedge clk);
        begun  = $time;
        search <= 1'b1;
        @(posedge clk);
        search <= 1'b0;
        do @(posedge clk); while (!done);
        $display("search code %0d time_ns %0d", code, ($time - begun) / 1000);
        @(posedge clk);
        check <= 1'b1;
        @(posedge clk);
        check <= 1'b0;
        do @(posedge clk); while (!done);
        $display("check count %0d match %0d", last_count, match);
    endtask

    initial begin
        void'($value$plusargs("low=%f", f_low));
        void'($value$plusargs("high=%f", f_high));
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;

        // counter alone at 300 MHz
        fixed = 300000.0;
        measure(2'd0);
        measure(2'd1);
        measure(2'd2);
        fixed = 0.0;

        run_search;
        $finish;
    end

    // guard against a hung search
    initial begin
        #200_000_000;
        $display("hung");
        $finish;
    end

endmodule
