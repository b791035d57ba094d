// APB register block

module rowvane_registers #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [2:0]            paddr,
    input  logic [7:0]            pwdata,
    output logic [7:0]            prdata,
    input  logic [3:0]            band,
    input  logic                  locked,
    input  logic                  lost_lock,
    input  logic                  cal_fail,
    input  logic                  searching,
    input  logic [COUNT_BITS-1:0] count,
    input  logic [7:0]            strikes,
    output logic                  enable,
    output logic                  auto_recal,
    output logic                  band_override,
    output logic [3:0]            band_ovr,
    output logic [1:0]            div_sel,
    output logic                  ctrl_write,
    output logic                  div_write,
    output logic                  lost_clear,
    output logic                  strikes_clear
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] DIV = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] COUNT = 3'd4;
    localparam logic [2:0] STRIKES = 3'd5;

    logic                  write;
    logic [COUNT_BITS-1:0] half;
    logic [7:0]            count_read;

    assign write = psel && penable && pwrite;
    assign ctrl_write = write && paddr == CTRL;
    assign div_write = write && paddr == DIV;
    assign lost_clear = write && paddr == STATUS && pwdata[1];
    assign strikes_clear = write && paddr == STRIKES;
    assign half = count >> 1;
    assign count_read = half > COUNT_BITS'(255) ? 8'hff : half[7:0];

    // Write the control fields, ignoring reserved bits
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b0;
            auto_recal <= 1'b0;
            band_override <= 1'b0;
            band_ovr <= 4'd0;
            div_sel <= 2'd0;
        end else begin
            if (ctrl_write) {band_override, auto_recal, enable} <= pwdata[2:0];
            if (div_write) div_sel <= pwdata[1:0];
            if (write && paddr == BAND) band_ovr <= pwdata[3:0];
        end

    // Read back, zero outside a read
    always_comb begin
        prdata = 8'd0;
        if (psel && !pwrite)
            case (paddr)
                CTRL: prdata = {5'd0, band_override, auto_recal, enable};
                DIV: prdata = {6'd0, div_sel};
                BAND: prdata = {4'd0, band};
                STATUS: prdata = {4'd0, searching, cal_fail, lost_lock, locked};
                COUNT: prdata = count_read;
                STRIKES: prdata = strikes;
                default: prdata = 8'd0;
            endcase
    end

endmodule
