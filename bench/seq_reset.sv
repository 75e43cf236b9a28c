// ============================================================================
// seq_reset.sv : sequencer reset test from unknown register states
// ============================================================================

`timescale 1ns/1ps

module seq_reset;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real PERIOD  = 2.0;       // ns, 500 MHz
  localparam real SAMPLE  = 0.25;      // ns between output samples
  localparam real OFFSET  = 0.125;     // ns, keeps samples off the clock edges
  localparam real SETTLE  = 0.001;     // ns, wait for zero-delay events
  localparam real FINISH  = 80.0;      // ns
  localparam int  CASES   = 5;
  localparam int  OUTPUTS = 13;

  string case_name [CASES] = '{
    "reset_at_power_up",    // RST_N low from the start, clock running
    "clock_stopped",        // RST_N low from the start, CLK low until after release
    "late_reset",           // clock runs on unknown registers, then RST_N falls
    "read_requested",       // RD and TM_EN high before, during and after reset
    "program_requested"     // PGM high with A = 5 before, during and after reset
  };

  int checks_made;
  int unknown;
  int case_checks  [CASES];
  int case_unknown [CASES];
  int case_before  [CASES];

  // ==========================================================================
  // Cases
  // ==========================================================================

  for (genvar number = 0; number < CASES; number++) begin : cases
    // RST_N starts unknown, so its first fall is an event that the RTL
    // registers see. In the late cases it goes high first.
    localparam bit  late  = number >= 2;
    localparam real start = 0.05;       // ns
    localparam real fall  = late ? 8.5 : start;
    localparam real rise  = late ? 14.5 : 10.5;

    logic       CLK   = 1'b0;
    logic       RST_N;
    logic       RD    = 1'b0;
    logic       TM_EN = 1'b0;
    logic       PGM   = 1'b0;
    logic [2:0] A     = 3'd0;
    wire        RWLEN;
    wire        PREN;
    wire        SAE;
    wire        MRG;
    wire        DONE;
    wire  [7:0] SEL;
    bit         watch = 1'b0;

    sorfuse_seq dut (
      .CLK   (CLK),
      .RST_N (RST_N),
      .RD    (RD),
      .TM_EN (TM_EN),
      .PGM   (PGM),
      .A     (A),
      .RWLEN (RWLEN),
      .PREN  (PREN),
      .SAE   (SAE),
      .MRG   (MRG),
      .SEL   (SEL),
      .DONE  (DONE)
    );

    wire [OUTPUTS-1:0] outputs = {RWLEN, PREN, SAE, MRG, DONE, SEL};

    function automatic int unknown_bits(input logic [OUTPUTS-1:0] value);
      int count = 0;
      for (int index = 0; index < OUTPUTS; index++)
        if (value[index] !== 1'b0 && value[index] !== 1'b1)
          count++;
      return count;
    endfunction

    // clock
    initial begin
      if (number == 1)
        #(rise + 1.8);
      else
        #(PERIOD / 2);
      forever #(PERIOD / 2) CLK = ~CLK;
    end

    // reset
    initial begin
      #(start);
      RST_N = late;
      #(fall - start);
      RST_N = 1'b0;
      #(rise - fall);
      RST_N = 1'b1;
    end

    // inputs, changed half a nanosecond after a rising edge
    initial begin
      case (number)
        3: begin
          RD    = 1'b1;
          TM_EN = 1'b1;
          #29.5 RD = 1'b0;
          TM_EN = 1'b0;
        end
        4: begin
          PGM = 1'b1;
          A   = 3'd5;
          #29.5 PGM = 1'b0;
          #4.0 RD = 1'b1;
          #2.0 RD = 1'b0;
        end
        default: begin
          #19.5 RD = 1'b1;
          #2.0 RD = 1'b0;
          #8.0 RD = 1'b1;
          TM_EN = 1'b1;
          #2.0 RD = 1'b0;
          TM_EN = 1'b0;
        end
      endcase
      #10.0 A = 3'd2;
      PGM = 1'b1;
      #6.0 PGM = 1'b0;
      #6.0 RD = 1'b1;
      #2.0 RD = 1'b0;
    end

    // samples from the fall of RST_N to the end
    initial begin
      case_before[number] = -1;
      if (late) begin
        #(fall - OFFSET);
        case_before[number] = unknown_bits(outputs);
        #(2 * OFFSET);
      end else begin
        #(fall + OFFSET);
      end
      watch = 1'b1;
      while ($realtime < FINISH) begin
        checks_made = checks_made + OUTPUTS;
        case_checks[number] = case_checks[number] + OUTPUTS;
        if (unknown_bits(outputs) > 0) begin
          unknown = unknown + unknown_bits(outputs);
          case_unknown[number] = case_unknown[number] + unknown_bits(outputs);
          $display("UNKNOWN %s at %0.3f ns: RWLEN PREN SAE MRG DONE SEL = %b",
                   case_name[number], $realtime, outputs);
        end
        #(SAMPLE);
      end
    end

    // every settled output change while watched
    always @(outputs) begin
      #(SETTLE);
      if (watch) begin
        checks_made = checks_made + OUTPUTS;
        case_checks[number] = case_checks[number] + OUTPUTS;
        if (unknown_bits(outputs) > 0) begin
          unknown = unknown + unknown_bits(outputs);
          case_unknown[number] = case_unknown[number] + unknown_bits(outputs);
          $display("UNKNOWN %s at %0.3f ns after an output change: %b",
                   case_name[number], $realtime, outputs);
        end
      end
    end
  end

  // ==========================================================================
  // Summary
  // ==========================================================================

  initial begin : summary
    string earlier;
    #(FINISH + 1.0);
    $display("%-20s %14s %8s %8s", "case", "unknown before", "checks", "unknown");
    for (int number = 0; number < CASES; number++) begin
      if (case_before[number] < 0)
        earlier = "-";
      else
        earlier = $sformatf("%0d", case_before[number]);
      $display("%-20s %14s %8d %8d", case_name[number], earlier,
               case_checks[number], case_unknown[number]);
    end
    $display("reset_checks = %0d", checks_made);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
