// Two-flop synchroniser

module rowvane_synchroniser #(
    parameter bit FALLING_FIRST = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic first;

    // First flop on the chosen edge
    if (FALLING_FIRST) begin : falling
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) first <= 1'b0;
            else first <= in;
    end else begin : rising
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) first <= 1'b0;
            else first <= in;
    end

    // Second flop
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) out <= 1'b0;
        else out <= first;

endmodule
