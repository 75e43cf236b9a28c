// ============================================================================
// sorfuse_seq.sv : read sequencer and program select
// ============================================================================

module sorfuse_seq (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       RD,
  input  logic       TM_EN,
  input  logic       PGM,
  input  logic [2:0] A,
  output logic       RWLEN,
  output logic       PREN,
  output logic       SAE,
  output logic       MRG,
  output logic [7:0] SEL,
  output logic       DONE
);

  // Steps of a read, one per clock
  localparam logic [2:0] StepIdle       = 3'd0;
  localparam logic [2:0] StepLastNormal = 3'd3;
  localparam logic [2:0] StepLastMargin = 3'd5;

  logic [2:0] step;
  logic [2:0] step_next;
  logic       margin_next;
  logic       busy;
  logic       last;
  logic       start;
  logic       program_next;
  logic       pgm_reg;
  logic [7:0] sel_reg;

  // Half-cycle pairs: each rising-edge flop has a falling-edge copy one
  // half period later. An output taken as the OR of a pair rises on a rising
  // edge and falls on a falling edge, and only one input of the gate changes
  // at any clock edge, so the output cannot glitch.
  logic wordline_rise;
  logic wordline_fall;
  logic sense_rise;
  logic sense_fall;
  logic release_rise;
  logic valid_fall;

  // ==========================================================================
  // Step control
  // ==========================================================================

  assign busy  = step != StepIdle;
  assign last  = step == (MRG ? StepLastMargin : StepLastNormal);
  assign start = RD && !PGM && !pgm_reg && (!busy || last);

  always_comb begin
    if (start)
      step_next = 3'd1;
    else if (busy && !last)
      step_next = step + 3'd1;
    else
      step_next = StepIdle;
  end

  assign margin_next  = start ? TM_EN : MRG;
  // A select waits for one idle clock after a read, so that RWL has fallen
  // before any program gate can rise.
  assign program_next = PGM && !busy && step_next == StepIdle;

  // ==========================================================================
  // Rising-edge registers
  // ==========================================================================

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      step          <= StepIdle;
      MRG           <= 1'b0;
      wordline_rise <= 1'b0;
      sense_rise    <= 1'b0;
      release_rise  <= 1'b0;
      pgm_reg       <= 1'b0;
      sel_reg       <= 8'd0;
    end else begin
      step   <= step_next;
      MRG    <= margin_next;

      // Normal read: steps 1 to 3, margin read: steps 1 to 5
      wordline_rise <= step_next == 3'd1 || step_next == 3'd2
                    || (margin_next && (step_next == 3'd3 || step_next == 3'd4));
      sense_rise    <= step_next == 3'd2
                    || (margin_next && (step_next == 3'd3 || step_next == 3'd4));
      release_rise  <= step_next == 3'd2 || step_next == 3'd3
                    || (margin_next && (step_next == 3'd4 || step_next == 3'd5));

      // A is kept decoded, so no select can glitch when the address changes.
      pgm_reg <= PGM;
      sel_reg <= program_next ? 8'd1 << A : 8'd0;
    end
  end

  // ==========================================================================
  // Falling-edge registers
  // ==========================================================================

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      wordline_fall <= 1'b0;
      sense_fall    <= 1'b0;
      valid_fall    <= 1'b0;
    end else begin
      wordline_fall <= wordline_rise;
      sense_fall    <= sense_rise;

      // Set on the edge that ends the sense window, cleared once the next
      // window has opened; DONE already fell with sense_rise by then.
      if (sense_fall && !sense_rise)
        valid_fall <= 1'b1;
      else if (sense_rise)
        valid_fall <= 1'b0;
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  // PREN falls with wordline_fall and rises when release_rise falls.
  assign RWLEN = wordline_rise || wordline_fall;
  // The window closes on the falling clock edge itself, not on the register
  // behind it, which takes a clock-to-output delay out of DVALID. At the
  // rising edge before, the AND term rises before sense_rise falls.
  assign SAE   = sense_rise || (sense_fall && CLK);
  // RST_N raises PREN itself, ahead of the registers' reset, so that a
  // reset mid-read returns the precharge and drops RWL sooner.
  assign PREN  = !((wordline_fall || release_rise) && RST_N);

  // A read that starts on the last step of the one before keeps DONE high
  // until its own latch opens, so RD held high still shows every result.
  // The read driver holds DVALID back until SAEN has fallen at the row's end.
  assign DONE  = valid_fall && !sense_rise;

  // RST_N gates every select last, whatever state the registers power up in.
  assign SEL = sel_reg & {8{RST_N}};

endmodule
