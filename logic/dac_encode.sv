// -----------------------------------------------------------------------------
// dac_encode.sv   integral code to binary and thermometer lines
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module dac_encode (
    input  logic [9:0]  code,
    output logic [5:0]  binary,
    output logic [14:0] unary
);

    assign binary = code[5:0];

    // unit k is on when the top four bits exceed k
    always_comb begin
        for (int k = 0; k < 15; k++)
            unary[k] = (code[9:6] > 4'(k));
    end

endmodule
