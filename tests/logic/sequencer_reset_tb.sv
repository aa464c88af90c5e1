// ==============================================================================
// sequencer_reset_tb.sv : unknown-output check around reset
// ==============================================================================

`timescale 1ps / 1fs

module sequencer_reset_tb;

    localparam real HALF_TICK = 1562.5;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    wire  phi1, phi1e, phi2, phi2e, preset, ramp, fine, clsa, latch;
    wire  [8:0] phases = {latch, clsa, fine, ramp, preset, phi2e, phi2, phi1e, phi1};

    integer checks   = 0;
    integer unknowns = 0;

    lysca_sequencer dut (
        .clk, .rst_n, .phi1, .phi1e, .phi2, .phi2e, .preset, .ramp, .fine, .clsa, .latch
    );

    always #(HALF_TICK) clk = ~clk;

    task automatic check(input string moment);
        checks = checks + 1;
        if (^phases === 1'bx) begin
            unknowns = unknowns + 1;
            $display("unknown output %b %s at %0t", phases, moment, $realtime);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The flops power up unknown. Reset is asserted and released between
    // edges, and the outputs are checked 10 ps after that and after every edge.

    initial begin
        #(5 * 2 * HALF_TICK + HALF_TICK / 2);
        rst_n = 1'b0;
        #10;
        check("after reset is asserted");
        repeat (6) begin
            @(clk);
            #10;
            check("in reset");
        end

        #(HALF_TICK / 2);
        rst_n = 1'b1;
        #10;
        check("after reset is released");
        repeat (3 * 32) begin
            @(clk);
            #10;
            check("after release");
        end

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
