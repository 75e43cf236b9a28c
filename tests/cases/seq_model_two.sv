// ============================================================================
// seq_model_two.sv : model with two sequencer instances
// ============================================================================

module sorfuse_model (input logic CLK);
  sorfuse_seq first (.CLK(CLK));
  sorfuse_seq #() second (.CLK(CLK));
endmodule
