// -----------------------------------------------------------------------------
// bbpi.sv   bang-bang proportional-integral loop filter
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module bbpi (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       freeze,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic       early,
    input  logic       late,
    input  logic [7:0] ki,
    output logic [9:0] code,
    output logic       p
);

    logic       active;
    logic       decided;
    logic [8:0] sum;
    logic [7:0] fraction;

    assign active  = run && !freeze && !load;
    assign decided = early ^ late;

    // p follows the synchronised sign without a flop of its own, to keep one
    // cycle out of the loop latency. The DAC retimes it on ph0.
    assign p = active && early && !late;

    // fraction plus or minus Ki, with carry or borrow in bit 8
    assign sum = early ? {1'b0, fraction} + {1'b0, ki}
                       : {1'b0, fraction} - {1'b0, ki};

    // the fraction restarts at one half, as far from a carry as from a borrow
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 10'd512;
            fraction <= 8'd128;
        end else if (load) begin
            code     <= load_code;
            fraction <= 8'd128;
        end else if (active && decided) begin
            fraction <= sum[7:0];
            if (sum[8] && early && code != 10'd1023)
                code <= code + 10'd1;
            else if (sum[8] && late && code != 10'd0)
                code <= code - 10'd1;
        end
    end

endmodule
