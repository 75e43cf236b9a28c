// ============================================================================
// model_read_tb.sv : sense delay of the macro model
// ============================================================================
// The stimulus of bench/model_read.spice, on one model for each value of
// the high fuses. MODEL_CORNER holds the corner's parameter overrides,
// each followed by a comma.

`timescale 1ns / 1ps

`ifndef MODEL_CORNER
  `define MODEL_CORNER
`endif

module model_read_tb;

  localparam real TREADY = 1200.0;

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  logic rd    = 1'b0;
  real  fsource = 0.0;

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  // Times are the 50 % points of the deck's sources.

  initial begin
    #(TREADY + 0.525);
    forever begin
      clk = 1'b1;
      #1.0;
      clk = 1'b0;
      #1.0;
    end
  end

  initial begin
    #10.05  en = 1'b1;
    #(TREADY + 2.05 - 10.05) rst_n = 1'b1;
    #2.6    rd = 1'b1;
    #2.0    rd = 1'b0;
  end

  // ==========================================================================
  // Models and report
  // ==========================================================================

  // high fuse value in kOhm for each model
  function automatic int kilohms(input int k);
    return (k == 0) ? 8 : ((k == 1) ? 15 : 50);
  endfunction

  for (genvar k = 0; k < 3; k++) begin : read
    localparam real HIGH = kilohms(k) * 1.0e3;

    logic [7:0] dout;
    logic       dvalid;
    real        wordline = -1.0;
    real        last = -1.0;

    sorfuse_model #(
      `MODEL_CORNER
      .RF0(HIGH), .RF1(HIGH), .RF2(HIGH), .RF3(HIGH),
      .RF4(100.0), .RF5(200.0), .RF6(100.0), .RF7(200.0),
      .LATCH_INIT(8'hF0)
    ) dut (
      .CLK(clk), .RST_N(rst_n), .EN(en), .RD(rd), .TM_EN(1'b0), .PGM(1'b0),
      .A(3'd0), .FSOURCE(fsource), .DOUT(dout), .DVALID(dvalid)
    );

    always @(posedge dut.RWL)
      if (wordline < 0.0)
        wordline = $realtime;

    always @(dout)
      last = $realtime;

    // Every DOUT starts opposite to its data, so a read that resolves
    // moves all eight. Anything else prints a negative delay, which the
    // script rejects.
    initial begin
      real delay;
      #(TREADY + 13.0);
      delay = last - wordline;
      if (dout !== 8'h0F || wordline < 0.0)
        delay = -1.0;
      $display("model_rwl_%0dk = %0.4f", kilohms(k), wordline - TREADY);
      $display("model_delay_%0dk = %0.4f", kilohms(k), delay);
    end
  end

  initial begin
    #(TREADY + 13.5);
    $finish;
  end

endmodule
