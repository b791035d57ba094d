// Strike counter

module rowvane_strikes (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       toggle_sync,
    input  logic       armed,
    input  logic       clear,
    output logic [7:0] strikes
);

    logic       toggle_last;
    logic [1:0] holdoff;
    logic       counted;

    // A change within two cycles of a counted one belongs to the same strike
    assign counted = armed && holdoff == 2'd0 && toggle_sync != toggle_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            toggle_last <= 1'b0;
            holdoff <= 2'd0;
            strikes <= 8'd0;
        end else begin
            toggle_last <= toggle_sync;

            if (counted) holdoff <= 2'd2;
            else if (holdoff != 2'd0) holdoff <= holdoff - 1'b1;

            if (clear) strikes <= {7'd0, counted};
            else if (counted && strikes != 8'hff) strikes <= strikes + 1'b1;
        end

endmodule
