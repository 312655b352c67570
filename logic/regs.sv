// -----------------------------------------------------------------------------
// regs.sv   control and status registers on the 125 MHz bus
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [7:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    input  logic        bus_re,
    output logic [15:0] bus_rdata,
    output logic        bus_err,

    // control
    output logic        start,
    output logic        cal_en,
    output logic        auto_start,
    output logic        fll_en,
    output logic        pll_en,
    output logic        code_ovr,
    output logic        trim_ovr,
    output logic        dll_ovr,
    output logic [7:0]  ki,
    output logic [9:0]  code_set,
    output logic [7:0]  dcdl_set,
    output logic [2:0]  mux_set,
    output logic        park_set,
    output logic [47:0] trim_set,

    // status
    input  logic        cal_ok,
    input  logic        trim_sat,
    input  logic        cal_busy,
    input  logic        fail,
    input  logic        locked,
    input  logic [2:0]  step,
    input  logic [4:0]  timeouts,
    input  logic [2:0]  passes,
    input  logic [9:0]  code,
    input  logic [9:0]  found_code,
    input  logic [7:0]  dcdl_avg,
    input  logic [11:0] count,
    input  logic [15:0] cycles,
    input  logic [47:0] trim,
    input  logic [95:0] k_sums
);

    // addresses
    localparam logic [7:0] CTRL     = 8'h00;
    localparam logic [7:0] KI       = 8'h01;
    localparam logic [7:0] CODE_SET = 8'h02;
    localparam logic [7:0] DLL_SET  = 8'h03;
    localparam logic [7:0] TRIM_SET = 8'h04;
    localparam logic [7:0] STATUS   = 8'h10;
    localparam logic [7:0] CODE     = 8'h11;
    localparam logic [7:0] DCDL_AVG = 8'h12;
    localparam logic [7:0] COUNT    = 8'h13;
    localparam logic [7:0] CYCLES   = 8'h14;
    localparam logic [7:0] FOUND    = 8'h15;
    localparam logic [7:0] TRIM     = 8'h18;
    localparam logic [7:0] K_SUM    = 8'h20;

    localparam logic [7:0] KI_RESET = 8'd16;

    logic        writable;
    logic        readable;
    logic [15:0] read_value;
    logic [5:0]  trim_regs [8];

    always_comb begin
        for (int k = 0; k < 8; k++)
            trim_set[6*k +: 6] = trim_regs[k];
    end

    // ---------------------------------------------------------------------------
    // decode and read
    // ---------------------------------------------------------------------------
    assign writable = bus_addr <= TRIM_SET + 8'd7;

    always_comb begin
        readable   = 1'b1;
        read_value = '0;
        if (bus_addr == CTRL)
            read_value = {8'd0, dll_ovr, trim_ovr, code_ovr, pll_en, fll_en,
                          auto_start, cal_en, 1'b0};
        else if (bus_addr == KI)
            read_value = {8'd0, ki};
        else if (bus_addr == CODE_SET)
            read_value = {6'd0, code_set};
        else if (bus_addr == DLL_SET)
            read_value = {4'd0, park_set, mux_set, dcdl_set};
        else if (bus_addr >= TRIM_SET && bus_addr <= TRIM_SET + 8'd7)
            read_value = {10'd0, trim_regs[bus_addr[2:0] - TRIM_SET[2:0]]};
        else if (bus_addr == STATUS)
            read_value = {passes, timeouts, step, locked, fail, cal_busy, trim_sat, cal_ok};
        else if (bus_addr == CODE)
            read_value = {6'd0, code};
        else if (bus_addr == DCDL_AVG)
            read_value = {8'd0, dcdl_avg};
        else if (bus_addr == COUNT)
            read_value = {4'd0, count};
        else if (bus_addr == CYCLES)
            read_value = cycles;
        else if (bus_addr == FOUND)
            read_value = {6'd0, found_code};
        else if (bus_addr >= TRIM && bus_addr <= TRIM + 8'd7)
            read_value = {10'd0, trim[6*bus_addr[2:0] +: 6]};
        else if (bus_addr >= K_SUM && bus_addr <= K_SUM + 8'd7)
            read_value = {4'd0, k_sums[12*bus_addr[2:0] +: 12]};
        else
            readable = 1'b0;
    end

    // ---------------------------------------------------------------------------
    // registers
    // ---------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bus_rdata  <= '0;
            bus_err    <= 1'b0;
            start      <= 1'b0;
            cal_en     <= 1'b1;
            auto_start <= 1'b1;
            fll_en     <= 1'b1;
            pll_en     <= 1'b1;
            code_ovr   <= 1'b0;
            trim_ovr   <= 1'b0;
            dll_ovr    <= 1'b0;
            ki         <= KI_RESET;
            code_set   <= 10'd512;
            dcdl_set   <= '0;
            mux_set    <= '0;
            park_set   <= 1'b1;
            for (int k = 0; k < 8; k++)
                trim_regs[k] <= 6'd32;
        end else begin
            start <= 1'b0;

            if (bus_re)
                bus_rdata <= readable ? read_value : 16'd0;

            // status and unmapped addresses refuse writes
            if (bus_we && !writable) begin
                bus_err <= 1'b1;
            end else if (bus_we) begin
                case (bus_addr)
                    CTRL: begin
                        start      <= bus_wdata[0];
                        cal_en     <= bus_wdata[1];
                        auto_start <= bus_wdata[2];
                        fll_en     <= bus_wdata[3];
                        pll_en     <= bus_wdata[4];
                        code_ovr   <= bus_wdata[5];
                        trim_ovr   <= bus_wdata[6];
                        dll_ovr    <= bus_wdata[7];
                        if (bus_wdata[15])
                            bus_err <= 1'b0;
                    end
                    KI:       ki       <= bus_wdata[7:0];
                    CODE_SET: code_set <= bus_wdata[9:0];
                    DLL_SET: begin
                        dcdl_set <= bus_wdata[7:0];
                        mux_set  <= bus_wdata[10:8];
                        park_set <= bus_wdata[11];
                    end
                    default:  trim_regs[bus_addr[2:0] - TRIM_SET[2:0]] <= bus_wdata[5:0];
                endcase
            end
        end
    end

endmodule
