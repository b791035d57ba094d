// Window count and phase check

module rowvane_monitor #(
    parameter int WINDOW_CYCLES = 4096,
    parameter int COUNT_BITS = $clog2(WINDOW_CYCLES)
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  fb_sync,
    input  logic                  hold,
    output logic                  done,
    output logic [COUNT_BITS-1:0] count,
    output logic                  steady,
    output logic                  slip
);

    localparam logic [COUNT_BITS-1:0] LAST_CYCLE = COUNT_BITS'(WINDOW_CYCLES - 1);

    logic                  fb_last;
    logic                  rise;
    logic                  moved;
    logic [COUNT_BITS-1:0] elapsed;
    logic [COUNT_BITS-1:0] edges;
    logic                  slipped;
    logic [3:0]            cycle;
    logic [3:0]            phase;
    logic                  phase_valid;

    assign rise = fb_sync && !fb_last;
    assign moved = !hold && rise && phase_valid && cycle != phase;

    // Detect rising edges
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) fb_last <= 1'b0;
        else fb_last <= fb_sync;

    // Count edges over each window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            elapsed <= '0;
            edges <= '0;
            slipped <= 1'b0;
            count <= '0;
            steady <= 1'b0;
            done <= 1'b0;
        end else if (hold) begin
            elapsed <= '0;
            edges <= '0;
            slipped <= 1'b0;
            done <= 1'b0;
        end else if (elapsed == LAST_CYCLE) begin
            elapsed <= '0;
            edges <= '0;
            slipped <= 1'b0;
            count <= edges + COUNT_BITS'(rise);
            steady <= !(slipped || moved);
            done <= 1'b1;
        end else begin
            elapsed <= elapsed + 1'b1;
            edges <= edges + COUNT_BITS'(rise);
            slipped <= slipped || moved;
            done <= 1'b0;
        end

    // Record the cycle, modulo 16, of each rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle <= '0;
            phase <= '0;
            phase_valid <= 1'b0;
            slip <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            slip <= moved;
            if (hold) phase_valid <= 1'b0;
            else if (rise) begin
                phase <= cycle;
                phase_valid <= 1'b1;
            end
        end

endmodule
