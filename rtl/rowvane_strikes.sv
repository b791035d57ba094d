// Strike counter

module rowvane_strikes (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] count_sync,
    input  logic       armed,
    input  logic       clear,
    output logic [7:0] strikes
);

    logic [1:0] count_last;
    logic [1:0] holdoff;
    logic       counted;

    // Any change of the Gray count is a strike, one within two cycles of a counted one the same strike.
    // Two diverts between samples move the count by two steps, so they still change it.
    assign counted = armed && holdoff == 2'd0 && count_sync != count_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count_last <= 2'd0;
            holdoff <= 2'd0;
            strikes <= 8'd0;
        end else begin
            count_last <= count_sync;

            if (counted) holdoff <= 2'd2;
            else if (holdoff != 2'd0) holdoff <= holdoff - 1'b1;

            if (clear) strikes <= {7'd0, counted};
            else if (counted && strikes != 8'hff) strikes <= strikes + 1'b1;
        end

endmodule
