// Reset test of the control logic

`timescale 1ns / 1ps

module logic_reset #(
    parameter bit UNKNOWN_INPUTS = 1'b0
);

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       psel;
    logic       penable;
    logic       pwrite;
    logic [2:0] paddr;
    logic [7:0] pwdata;
    logic [7:0] prdata;
    logic       fb_slow;
    logic [1:0] divert_count;
    logic [3:0] band;
    logic [1:0] div_sel;
    logic       vc_preset;
    logic       cp_en;
    logic       ring_en;
    logic       dcc_en;
    logic       locked;

    logic [7:0] flagged = 8'd0;
    int         checks = 0;

    rowvane_logic dut (.*);

    always #2 ref_clk = !ref_clk;

    // Flag each output port once, the first time it holds an X or Z bit
    task automatic check(input string moment);
        logic [7:0] unknown;
        unknown = {$isunknown(prdata), $isunknown(band), $isunknown(div_sel), $isunknown(vc_preset),
                   $isunknown(cp_en), $isunknown(ring_en), $isunknown(dcc_en), $isunknown(locked)};
        checks++;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (unknown[bit_index] && !flagged[bit_index])
                $display("unknown output %0s %0s: prdata %b band %b div_sel %b vc_preset %b cp_en %b ring_en %b dcc_en %b locked %b",
                         port_name(bit_index), moment, prdata, band, div_sel, vc_preset, cp_en, ring_en, dcc_en, locked);
        flagged |= unknown;
    endtask

    function automatic string port_name(input int bit_index);
        case (bit_index)
            7: return "prdata";
            6: return "band";
            5: return "div_sel";
            4: return "vc_preset";
            3: return "cp_en";
            2: return "ring_en";
            1: return "dcc_en";
            default: return "locked";
        endcase
    endfunction

    // Read one register through an APB transfer
    task automatic read(input logic [2:0] address);
        @(negedge ref_clk);
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(negedge ref_clk);
        penable = 1'b1;
        #1 check($sformatf("reading address %0d", address));
        @(negedge ref_clk);
        psel = 1'b0;
        penable = 1'b0;
        if (UNKNOWN_INPUTS) paddr = 3'bx;
    endtask

    initial begin
        // Hold reset with the inputs either defined or unknown
        rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        if (UNKNOWN_INPUTS) begin
            pwrite = 1'bx;
            paddr = 3'bx;
            pwdata = 8'bx;
            fb_slow = 1'bx;
            divert_count = 2'bx;
        end else begin
            pwrite = 1'b0;
            paddr = 3'd0;
            pwdata = 8'd0;
            fb_slow = 1'b0;
            divert_count = 2'b0;
        end

        #1 check("at reset");
        repeat (5) @(posedge ref_clk);
        #1 check("during reset");

        // Release reset between clock edges
        @(negedge ref_clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 100; cycle++) begin
            @(posedge ref_clk);
            #1 check("after reset");
        end

        // Read every address
        for (int address = 0; address < 8; address++) read(3'(address));

        $display("reset test done: %0d checks, %0d unknown outputs", checks, $countones(flagged));
        if (flagged != 8'd0) $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
