// ==============================================================================
// lysca_sequencer_cosim.sv : sequencer with vector ports for d_cosim
// ==============================================================================
// d_cosim maps the bits of a vector port from its MSB down, so the SPICE
// instance lists its nodes in the order of each concatenation below:
//   inputs   [RST_N CLK]
//   outputs  [LATCH CLSA FINE RAMP PRESET PHI2E PHI2 PHI1E PHI1]
// Bit 0 of the output vector is phi1.

module lysca_sequencer_cosim (
    input  logic [1:0] inputs,
    output logic [8:0] outputs
);

    lysca_sequencer sequencer (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .phi1   (outputs[0]),
        .phi1e  (outputs[1]),
        .phi2   (outputs[2]),
        .phi2e  (outputs[3]),
        .preset (outputs[4]),
        .ramp   (outputs[5]),
        .fine   (outputs[6]),
        .clsa   (outputs[7]),
        .latch  (outputs[8])
    );

endmodule
