// Rowvane control logic

module rowvane_logic #(
    parameter int BIAS_CYCLES = 4000,
    parameter int PRESET_CYCLES = 4096,  // about seven time constants of the filter preset at ss
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW_CYCLES = 4096,
    parameter int LOCK_WINDOWS = 4,
    parameter int REACH = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    input  logic       fb_slow,
    input  logic [1:0] divert_count,
    output logic [3:0] band,
    output logic [1:0] div_sel,
    output logic       vc_preset,
    output logic       cp_en,
    output logic       ring_en,
    output logic       dcc_en,
    output logic       locked
);

    localparam int COUNT_BITS = $clog2(WINDOW_CYCLES);

    logic                  fb_sync;
    logic [1:0]            count_sync;
    logic                  enable;
    logic                  auto_recal;
    logic                  band_override;
    logic [3:0]            band_ovr;
    logic                  ctrl_write;
    logic                  div_write;
    logic                  lost_clear;
    logic                  strikes_clear;
    logic                  monitor_hold;
    logic                  done;
    logic [COUNT_BITS-1:0] count;
    logic                  steady;
    logic                  slip;
    logic                  searching;
    logic                  lost_lock;
    logic                  cal_fail;
    logic [7:0]            strikes;

    // Sample fb_slow on the falling edge, away from its edges in lock
    rowvane_synchroniser #(.FALLING_FIRST(1'b1)) fb_synchroniser (
        .clk(ref_clk),
        .rst_n,
        .in(fb_slow),
        .out(fb_sync)
    );

    rowvane_synchroniser #(.FALLING_FIRST(1'b0), .WIDTH(2)) count_synchroniser (
        .clk(ref_clk),
        .rst_n,
        .in(divert_count),
        .out(count_sync)
    );

    rowvane_monitor #(
        .WINDOW_CYCLES(WINDOW_CYCLES),
        .COUNT_BITS(COUNT_BITS)
    ) monitor (
        .clk(ref_clk),
        .rst_n,
        .fb_sync,
        .hold(monitor_hold),
        .done,
        .count,
        .steady,
        .slip
    );

    rowvane_sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES),
        .LOCK_WINDOWS(LOCK_WINDOWS),
        .REACH(REACH),
        .COUNT_BITS(COUNT_BITS)
    ) sequencer (
        .clk(ref_clk),
        .rst_n,
        .enable,
        .auto_recal,
        .band_override,
        .band_ovr,
        .ctrl_write,
        .div_write,
        .lost_clear,
        .done,
        .count,
        .steady,
        .slip,
        .band,
        .vc_preset,
        .cp_en,
        .ring_en,
        .dcc_en,
        .monitor_hold,
        .searching,
        .locked,
        .lost_lock,
        .cal_fail
    );

    rowvane_strikes strike_counter (
        .clk(ref_clk),
        .rst_n,
        .count_sync,
        .armed(locked),
        .clear(strikes_clear),
        .strikes
    );

    rowvane_registers #(.COUNT_BITS(COUNT_BITS)) registers (
        .clk(ref_clk),
        .rst_n,
        .psel,
        .penable,
        .pwrite,
        .paddr,
        .pwdata,
        .prdata,
        .band,
        .locked,
        .lost_lock,
        .cal_fail,
        .searching,
        .count,
        .strikes,
        .enable,
        .auto_recal,
        .band_override,
        .band_ovr,
        .div_sel,
        .ctrl_write,
        .div_write,
        .lost_clear,
        .strikes_clear
    );

endmodule
