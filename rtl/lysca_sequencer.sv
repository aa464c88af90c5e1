// ==============================================================================
// lysca_sequencer.sv : 16-tick phase sequencer of the stage
// ==============================================================================

module lysca_sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic phi1,
    output logic phi1e,
    output logic phi2,
    output logic phi2e,
    output logic preset,
    output logic ramp,
    output logic fine,
    output logic clsa,
    output logic latch
);

    // ------------------------------------------------------------------------
    // Rising-edge phases
    // ------------------------------------------------------------------------
    // next_tick holds the tick that the next rising edge starts (0 in reset),
    // so the phases decode a register and no incrementer sits in their path.

    logic [3:0] next_tick;
    logic       fine_early;
    logic       phi1_late;
    logic       phi2_late;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            next_tick  <= 4'd0;
            phi1e      <= 1'b0;
            latch      <= 1'b0;
            phi2e      <= 1'b0;
            preset     <= 1'b0;
            ramp       <= 1'b0;
            fine_early <= 1'b0;
        end else begin
            next_tick  <= next_tick + 4'd1;
            phi1e      <= next_tick < 4'd6;
            latch      <= next_tick >= 4'd6 && next_tick < 4'd15;
            phi2e      <= next_tick >= 4'd7 && next_tick < 4'd15;
            preset     <= next_tick == 4'd7;
            ramp       <= next_tick >= 4'd8 && next_tick < 4'd10;
            fine_early <= next_tick >= 4'd10 && next_tick < 4'd15;
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge retiming
    // ------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phi1_late  <= 1'b0;
            phi2_late  <= 1'b0;
            clsa       <= 1'b0;
        end else begin
            phi1_late  <= phi1e;
            phi2_late  <= phi2e;
            clsa       <= fine_early;
        end
    end

    // PHI1, PHI2 and FINE are each the OR of a rising-edge flop and its copy
    // half a tick later. The two inputs never move on the same edge, and the
    // copy rises and the flop falls while the other input is high, so the
    // gate cannot glitch.
    assign phi1 = phi1e | phi1_late;
    assign phi2 = phi2e | phi2_late;
    assign fine = fine_early | clsa;

endmodule
