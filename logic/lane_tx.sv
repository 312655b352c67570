// -----------------------------------------------------------------------------
// lane_tx.sv   PRBS7 data path of one transmit lane
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module lane_tx #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic       clk250,
    input  logic       rst_n,
    output logic [7:0] d
);

    logic [1:0]  sync250;
    logic        rst250_n;
    logic        rst125_n;
    logic        div;
    logic        clk125;
    logic [15:0] word;

    // reset synchroniser, fast domain
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) sync250 <= '0;
        else        sync250 <= {sync250[0], 1'b1};
    end
    assign rst250_n = sync250[1];

    // divide by two
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) div <= 1'b0;
        else           div <= ~div;
    end
    assign clk125 = div;

    // The slow clock is the divider's output and is held low in reset, so its
    // first rising edge comes one fast period after the fast domain's release.
    // That release is therefore synchronous to the slow clock as well, and
    // the first word is ready for the first load without a slow synchroniser.
    assign rst125_n = rst250_n;

    // word source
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

endmodule
