// Two-flop synchroniser

module rowvane_synchroniser #(
    parameter bit FALLING_FIRST = 1'b0,
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] first;

    // First flops on the chosen edge
    if (FALLING_FIRST) begin : falling
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) first <= '0;
            else first <= in;
    end else begin : rising
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) first <= '0;
            else first <= in;
    end

    // Second flops
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) out <= '0;
        else out <= first;

endmodule
