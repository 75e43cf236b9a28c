// ============================================================================
// seq_model_none.sv : model without a sequencer instance
// ============================================================================
// The instance below is commented out, so none must be found.
//   sorfuse_seq sequencer (.CLK(CLK));
/* sorfuse_seq other (.CLK(CLK)); */

module sorfuse_model (input logic CLK);
endmodule
