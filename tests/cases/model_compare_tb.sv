// -----------------------------------------------------------------------------
// model_compare_tb.sv   bench receiver's PRBS7 comparison
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module model_compare_tb;

    string bits;

    lane_model u_model (
        .rst_n       (1'b0),
        .ring_en     (1'b0),
        .sample_on_b (1'b0),
        .data_check  (1'b0),
        .bus_err     (),
        .cal_ok      (),
        .trim_sat    (),
        .cal_busy    ()
    );

    // received bits in time order from +bits=
    initial begin
        if (!$value$plusargs("bits=%s", bits)) $fatal(1, "no +bits=");
        for (int n = 0; n < bits.len(); n++) begin
            if (bits[n] != "0" && bits[n] != "1") $fatal(1, "bit %0d is not 0 or 1", n);
            u_model.compare_bit(bits[n] == "1");
        end
        $display("compared = %0d", u_model.bits_compared);
        $display("errors = %0d", u_model.bit_errors);
        $finish;
    end

endmodule
