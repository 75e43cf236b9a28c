// ============================================================================
// seq_bench.sv : self-checking sequencer testbench around the macro model
// ============================================================================
// SEQ_INSTANCE, the name of the sorfuse_seq instance inside sorfuse_model, is
// defined on the compile line by scripts/seq_bench.tcl.

`timescale 1ns/1ps

module seq_bench;

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam real PERIOD    = 2.0;       // ns, 500 MHz
  localparam real FIRST     = 1.0;       // ns, first rising CLK edge
  localparam real SETTLE    = 0.001;     // ns, wait for zero-delay events
  localparam real EPSILON   = 0.0001;    // ns
  localparam real RD_LIMIT  = 8.0;       // ns, RD to DVALID of a normal read
  localparam real RESET_OFF = 2.0;       // ns, RST_N fall to DVALID low
  localparam real EN_WAIT   = 1100.0;    // ns, EN rise to the first read
  localparam real BLOW_TIME = 500.0;     // ns, select held with FSOURCE up
  localparam real VPROGRAM  = 3.3;       // V
  localparam int  PATTERNS  = 5;
  localparam int  LOG       = 256;

  // Fuse values: 150 ohm reads 0 in both modes, 8 kOhm reads 1 only in a
  // normal read, 50 kOhm reads 1 in both. A blown fuse (10 kOhm) reads like
  // 8 kOhm.
  localparam real FRESH  = 150.0;
  localparam real MIDDLE = 8.0e3;
  localparam real HIGH   = 50.0e3;
  localparam real BLOWN  = 10.0e3;

  // Patterns, pattern 0 in the lowest byte. Pattern 0 is the only model fed
  // FSOURCE, so the program cases change its fuses alone.
  localparam logic [8*PATTERNS-1:0] NORMAL_ONES = {8'h5A, 8'hA5, 8'hFF, 8'hFF, 8'h00};
  localparam logic [8*PATTERNS-1:0] MARGIN_ONES = {8'h42, 8'h81, 8'h00, 8'hFF, 8'h00};
  localparam logic [8*PATTERNS-1:0] BLOWN_ONES  = {8'h08, 8'h00, 8'h00, 8'h00, 8'h00};

  // ==========================================================================
  // Check names
  // ==========================================================================

  localparam int DVALID_WINDOW  = 0;
  localparam int DVALID_EXTRA   = 1;
  localparam int DVALID_FALL    = 2;
  localparam int DVALID_KNOWN   = 3;
  localparam int DOUT_DATA      = 4;
  localparam int RD_ACCESS      = 5;
  localparam int READ_START     = 6;
  localparam int SEQ_KNOWN      = 7;
  localparam int SAE_RWLEN      = 8;
  localparam int PREN_RWLEN     = 9;
  localparam int PREN_SENSE     = 10;
  localparam int DONE_SENSE     = 11;
  localparam int MODE_HELD      = 12;
  localparam int SELECT_READ    = 13;
  localparam int SELECT_EDGE    = 14;
  localparam int RESET_OUTPUTS  = 15;
  localparam int BENCH_COMPLETE = 16;
  localparam int CHECKS         = 17;

  string check_name [CHECKS] = '{
    "dvalid_window",        // one DVALID rise in each read's window
    "dvalid_extra",         // DVALID rise outside every window
    "dvalid_fall",          // DVALID fall before the next read's latch opens
    "dvalid_known",         // DVALID unknown after reset
    "dout_data",            // DOUT at a DVALID rise or when the radio samples
    "rd_access",            // RD to DVALID of a normal read
    "read_start",           // RWLEN rise on the edge that samples RD, and only there
    "sequencer_known",      // sequencer outputs unknown after reset
    "sae_before_rwlen",     // SAE high with RWLEN low
    "pren_rwlen",           // PREN high with RWLEN high after RWLEN's first half clock
    "pren_sense",           // PREN high in the sense window
    "done_after_sense",     // DONE before the sense window has closed
    "mode_held",            // MRG changed during a read
    "select_read",          // a select high with RWLEN high or PREN low
    "select_edge",          // a select rising on the wrong edge or bit
    "reset_outputs",        // outputs not at their reset levels with RST_N low
    "bench_complete"        // every read closed and the bench ran to its end
  };

  int made [CHECKS];
  int failed [CHECKS];
  int failures;
  int checks_made;

  task automatic check(input bit ok, input int id, input string detail);
    checks_made++;
    made[id]++;
    if (!ok) begin
      failures++;
      failed[id]++;
      if (failed[id] <= 10)
        $display("FAIL %s at %0.3f ns: %s", check_name[id], $realtime, detail);
    end
  endtask

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  logic       CLK   = 1'b0;
  logic       RST_N;
  logic       EN    = 1'b0;
  logic       RD    = 1'b0;
  logic       TM_EN = 1'b0;
  logic       PGM   = 1'b0;
  logic [2:0] A     = 3'd0;
  real        fsource = 0.0;

  real edge_time       = 0.0;
  real reset_fall      = -1.0e9;
  real expected_select = -1.0e9;
  bit  reset_seen      = 1'b0;

  initial begin
    #(FIRST);
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  always @(posedge CLK) edge_time = $realtime;

  always @(negedge RST_N) begin
    reset_fall = $realtime;
    reset_seen = 1'b1;
  end

  // ==========================================================================
  // Read log
  // ==========================================================================
  // Each read is logged on the edge E0 that samples RD. Its DVALID must rise
  // once after the falling edge that closes its sense window and before the
  // next rising edge, and the DVALID of the read before may fall only in its
  // second clock, when its latch opens.

  real read_start  [LOG];
  bit  read_margin [LOG];
  bit  read_kept   [LOG];
  int  hits        [LOG * PATTERNS];
  bit  started     [LOG * PATTERNS];
  real rise_at     [LOG * PATTERNS];
  int  reads;
  int  closed;

  logic [7:0] blown_now [PATTERNS];

  function automatic int read_length(input bit margin);
    return margin ? 5 : 3;
  endfunction

  function automatic logic [7:0] expected(input int pattern, input bit margin);
    logic [7:0] normal_ones;
    logic [7:0] margin_ones;
    normal_ones = NORMAL_ONES[8 * pattern +: 8];
    margin_ones = MARGIN_ONES[8 * pattern +: 8];
    return margin ? margin_ones & ~blown_now[pattern] : normal_ones | blown_now[pattern];
  endfunction

  // Read whose DVALID window holds this time, or -1
  function automatic int window_of(input real now);
    real close;
    for (int read = reads - 1; read >= 0 && read >= reads - 8; read--) begin
      close = read_start[read] + read_length(read_margin[read]) * PERIOD;
      if (read_kept[read] && now >= close - PERIOD / 2 - EPSILON && now < close - EPSILON)
        return read;
    end
    return -1;
  endfunction

  function automatic bit fall_allowed(input real now);
    if (RST_N === 1'b0 || now - reset_fall <= RESET_OFF)
      return 1'b1;
    for (int read = reads - 1; read >= 0 && read >= reads - 8; read--)
      if (now >= read_start[read] + PERIOD - EPSILON && now < read_start[read] + 2 * PERIOD)
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic bit read_at(input real now);
    return reads > 0 && now - read_start[reads - 1] < EPSILON
                     && read_start[reads - 1] - now < EPSILON;
  endfunction

  // Called on E0. A read that a reset will cut is logged with kept low.
  task automatic expect_read(input bit margin, input bit kept = 1'b1);
    if (reads >= LOG) begin
      check(1'b0, BENCH_COMPLETE, "read log full");
      return;
    end
    read_start[reads]  = $realtime;
    read_margin[reads] = margin;
    read_kept[reads]   = kept;
    for (int pattern = 0; pattern < PATTERNS; pattern++) begin
      hits[reads * PATTERNS + pattern]    = 0;
      started[reads * PATTERNS + pattern] = 1'b0;
      rise_at[reads * PATTERNS + pattern] = -1.0e9;
    end
    reads++;
  endtask

  always @(posedge CLK) begin : close_windows
    int slot;
    while (closed < reads && $realtime >= read_start[closed]
           + read_length(read_margin[closed]) * PERIOD - EPSILON) begin
      for (int pattern = 0; pattern < PATTERNS; pattern++) begin
        slot = closed * PATTERNS + pattern;
        check(started[slot], READ_START,
              $sformatf("pattern %0d: no RWLEN rise for the read of %0.3f ns",
                        pattern, read_start[closed]));
        if (read_kept[closed])
          check(hits[slot] == 1, DVALID_WINDOW,
                $sformatf("pattern %0d: %0d DVALID rises for the read of %0.3f ns",
                          pattern, hits[slot], read_start[closed]));
      end
      closed++;
    end
  end

  // ==========================================================================
  // Models
  // ==========================================================================

  wire [8*PATTERNS-1:0] dout_bus;
  wire [PATTERNS-1:0]   dvalid_bus;
  wire [8*PATTERNS-1:0] select_bus;

  `define FUSE(index) \
    .RF``index (margin_ones[index] ? HIGH : normal_ones[index] && !blown_ones[index] ? MIDDLE : FRESH), \
    .BL``index (blown_ones[index])

  for (genvar pattern = 0; pattern < PATTERNS; pattern++) begin : patterns
    localparam logic [7:0] normal_ones = NORMAL_ONES[8 * pattern +: 8];
    localparam logic [7:0] margin_ones = MARGIN_ONES[8 * pattern +: 8];
    localparam logic [7:0] blown_ones  = BLOWN_ONES[8 * pattern +: 8];

    logic [7:0] dout;
    logic       dvalid;
    real        supply = 0.0;

    // Real ports are fed from a plain variable: Icarus drops an expression there.
    if (pattern == 0) begin : programmed
      always @(fsource) supply = fsource;
    end

    sorfuse_model #(
      `FUSE(0), `FUSE(1), `FUSE(2), `FUSE(3), `FUSE(4), `FUSE(5), `FUSE(6), `FUSE(7),
      .RBLOWN (BLOWN),
      .QBLOW  (1.5e-9)
    ) dut (
      .CLK     (CLK),
      .RST_N   (RST_N),
      .EN      (EN),
      .RD      (RD),
      .TM_EN   (TM_EN),
      .PGM     (PGM),
      .A       (A),
      .FSOURCE (supply),
      .DOUT    (dout),
      .DVALID  (dvalid)
    );

    assign dout_bus[8 * pattern +: 8]   = dout;
    assign dvalid_bus[pattern]          = dvalid;
    assign select_bus[8 * pattern +: 8] = dut.`SEQ_INSTANCE.SEL;

    // ------------------------------------------------------------------------
    // DVALID and DOUT
    // ------------------------------------------------------------------------

    logic last_dvalid = 1'bx;

    always @(dvalid) begin : flag
      int read;
      if (reset_seen)
        check(dvalid === 1'b0 || dvalid === 1'b1, DVALID_KNOWN,
              $sformatf("pattern %0d: DVALID %b", pattern, dvalid));
      if (dvalid === 1'b1 && last_dvalid === 1'b0) begin
        read = window_of($realtime);
        check(read >= 0, DVALID_EXTRA, $sformatf("pattern %0d", pattern));
        if (read >= 0) begin
          hits[read * PATTERNS + pattern]++;
          rise_at[read * PATTERNS + pattern] = $realtime;
          check(dout === expected(pattern, read_margin[read]), DOUT_DATA,
                $sformatf("pattern %0d, %s read: DOUT %h, expected %h", pattern,
                          read_margin[read] ? "margin" : "normal", dout,
                          expected(pattern, read_margin[read])));
        end
      end else if (dvalid === 1'b0 && last_dvalid === 1'b1) begin
        check(fall_allowed($realtime), DVALID_FALL, $sformatf("pattern %0d", pattern));
      end
      last_dvalid = dvalid;
    end

    // ------------------------------------------------------------------------
    // Sequencer outputs inside the model
    // ------------------------------------------------------------------------
    // Checked on values settled after each event, because zero-delay updates
    // of one edge reach the outputs in an arbitrary order. RWLEN and SAE both
    // fall on the falling edge that closes the window. The read drivers keep
    // SAEN ahead of RWL there, so SAE low no later than RWLEN is what the
    // logic must give.

    wire       rwlen = dut.`SEQ_INSTANCE.RWLEN;
    wire       pren  = dut.`SEQ_INSTANCE.PREN;
    wire       sae   = dut.`SEQ_INSTANCE.SAE;
    wire       mrg   = dut.`SEQ_INSTANCE.MRG;
    wire       done  = dut.`SEQ_INSTANCE.DONE;
    wire [7:0] sel   = dut.`SEQ_INSTANCE.SEL;

    logic       last_rwlen = 1'b0;
    logic       last_pren  = 1'b1;
    logic       last_sae   = 1'b0;
    logic       last_mrg   = 1'b0;
    logic       last_done  = 1'b0;
    logic [7:0] last_sel   = 8'd0;
    real        rwlen_rise = -1.0e9;
    real        sae_fall   = -1.0e9;

    always @(CLK, RST_N, rwlen, pren, sae, mrg, done, sel) begin : inspect
      real   now;
      string where;
      now = $realtime;
      #(SETTLE);
      where = $sformatf("pattern %0d, RWLEN %b PREN %b SAE %b MRG %b DONE %b SEL %b",
                        pattern, rwlen, pren, sae, mrg, done, sel);

      if (reset_seen && RST_N === 1'b0) begin
        check(rwlen === 1'b0 && sae === 1'b0 && done === 1'b0 && sel === 8'd0
              && pren === 1'b1 && mrg === 1'b0, RESET_OUTPUTS, where);
      end else if (reset_seen) begin
        check((^{rwlen, pren, sae, mrg, done, sel}) !== 1'bx, SEQ_KNOWN, where);

        // read start
        if (rwlen === 1'b1 && last_rwlen !== 1'b1) begin
          rwlen_rise = now;
          check(read_at(now) && PGM !== 1'b1, READ_START, where);
          if (read_at(now))
            started[(reads - 1) * PATTERNS + pattern] = 1'b1;
        end
        if (sae === 1'b0 && last_sae === 1'b1)
          sae_fall = now;

        // sense window inside the wordline, precharge released
        check(!(sae === 1'b1 && rwlen !== 1'b1), SAE_RWLEN, where);
        check(!(pren === 1'b1 && sae === 1'b1), PREN_SENSE, where);

        // PRE holds the bitline through the RWL rise and is released on the
        // first falling edge, never with RWL off.
        check(!(pren === 1'b1 && rwlen === 1'b1 && $realtime > rwlen_rise + PERIOD / 2),
              PREN_RWLEN, where);
        if (pren === 1'b0 && last_pren === 1'b1)
          check(rwlen === 1'b1, PREN_RWLEN, where);

        // DONE once this read's window has closed
        check(!(done === 1'b1 && sae === 1'b1), DONE_SENSE, where);
        if (done === 1'b1 && last_done !== 1'b1)
          check(sae_fall >= rwlen_rise, DONE_SENSE, where);

        if (mrg !== last_mrg)
          check(!(rwlen === 1'b1 && last_rwlen === 1'b1), MODE_HELD, where);

        // selects
        if (sel !== 8'd0)
          check(rwlen === 1'b0 && pren === 1'b1, SELECT_READ, where);
        if (sel !== 8'd0 && last_sel === 8'd0)
          check(now > expected_select - EPSILON && now < expected_select + EPSILON
                && sel === (8'd1 << A), SELECT_EDGE, where);
        check($countones(sel) <= 1, SELECT_EDGE, where);
      end

      last_rwlen = rwlen;
      last_pren  = pren;
      last_sae   = sae;
      last_mrg   = mrg;
      last_done  = done;
      last_sel   = sel;
    end

  end

  `undef FUSE

  // ==========================================================================
  // Read tasks
  // ==========================================================================

  task automatic at_phase(input real phase);
    @(posedge CLK);
    #(phase);
  endtask

  task automatic wait_close(input bit margin);
    repeat (read_length(margin)) @(posedge CLK);
    #(SETTLE);
  endtask

  task automatic check_access(input int read, input real rd_rise);
    real access;
    for (int pattern = 0; pattern < PATTERNS; pattern++) begin
      access = rise_at[read * PATTERNS + pattern] - rd_rise;
      check(access > 0.0 && access <= RD_LIMIT, RD_ACCESS,
            $sformatf("pattern %0d: RD to DVALID %0.3f ns", pattern, access));
    end
  endtask

  task automatic check_dout(input bit margin, input string where);
    for (int pattern = 0; pattern < PATTERNS; pattern++)
      check(dout_bus[8 * pattern +: 8] === expected(pattern, margin), DOUT_DATA,
            $sformatf("%s, pattern %0d: DOUT %h, expected %h", where, pattern,
                      dout_bus[8 * pattern +: 8], expected(pattern, margin)));
  endtask

  task automatic check_dvalid_low(input string where);
    for (int pattern = 0; pattern < PATTERNS; pattern++)
      check(dvalid_bus[pattern] === 1'b0, RESET_OUTPUTS,
            $sformatf("%s, pattern %0d: DVALID %b", where, pattern, dvalid_bus[pattern]));
  endtask

  task automatic check_selects(input logic [7:0] value, input string where);
    for (int pattern = 0; pattern < PATTERNS; pattern++)
      check(select_bus[8 * pattern +: 8] === value, SELECT_EDGE,
            $sformatf("%s, pattern %0d: SEL %b, expected %b", where, pattern,
                      select_bus[8 * pattern +: 8], value));
  endtask

  // RD rises phase ns after a rising edge and falls after the edge that
  // samples it.
  task automatic single_read(input bit margin, input real phase = 0.2);
    real rd_rise;
    int  read;
    at_phase(phase);
    RD      = 1'b1;
    TM_EN   = margin;
    rd_rise = $realtime;
    @(posedge CLK);
    read = reads;
    expect_read(margin);
    #0.2;
    RD    = 1'b0;
    TM_EN = 1'b0;
    wait_close(margin);
    if (!margin)
      check_access(read, rd_rise);
    repeat (2) @(posedge CLK);
  endtask

  // The radio holds RD until DVALID rises and drops it at once, before the
  // next rising edge, so no second read starts. It samples DOUT 0.1 ns later.
  task automatic handshake_read(input bit margin, input real phase);
    real rd_rise;
    int  read;
    int  steps;
    at_phase(phase);
    RD      = 1'b1;
    TM_EN   = margin;
    rd_rise = $realtime;
    @(posedge CLK);
    read = reads;
    expect_read(margin);
    steps = 0;
    while (hits[read * PATTERNS] == 0 && steps < 12 * PERIOD / SETTLE) begin
      #(SETTLE);
      steps++;
    end
    RD    = 1'b0;
    TM_EN = 1'b0;
    #0.1;
    check_dout(margin, "radio sample");
    @(posedge CLK);
    #(SETTLE);
    if (!margin)
      check_access(read, rd_rise);
    repeat (4) @(posedge CLK);
  endtask

  // RD held high for back-to-back reads, each started on the last step of
  // the one before
  task automatic burst(input bit margin, input int count);
    at_phase(0.2);
    RD    = 1'b1;
    TM_EN = margin;
    for (int number = 0; number < count; number++) begin
      @(posedge CLK);
      expect_read(margin);
      if (number < count - 1)
        repeat (read_length(margin) - 1) @(posedge CLK);
    end
    #0.2;
    RD    = 1'b0;
    TM_EN = 1'b0;
    wait_close(margin);
    repeat (2) @(posedge CLK);
  endtask

  // TM_EN turned over after E1; the read keeps the mode sampled on E0.
  task automatic mode_change_read(input bit margin);
    at_phase(0.2);
    RD    = 1'b1;
    TM_EN = margin;
    @(posedge CLK);
    expect_read(margin);
    #0.2 RD = 1'b0;
    @(posedge CLK);
    #0.2 TM_EN = !margin;
    repeat (read_length(margin) - 1) @(posedge CLK);
    #(SETTLE);
    TM_EN = 1'b0;
    repeat (2) @(posedge CLK);
  endtask

  // ==========================================================================
  // Program and reset tasks
  // ==========================================================================

  // PGM rises in the read's second clock. The read completes, and the select
  // rises on the edge after its last step, one idle clock after RWLEN fell.
  task automatic program_during_read(input logic [2:0] address);
    real start;
    A = address;
    at_phase(0.2);
    RD = 1'b1;
    @(posedge CLK);
    start = $realtime;
    expect_read(1'b0);
    #0.2 RD = 1'b0;
    @(posedge CLK);
    expected_select = start + 4 * PERIOD;
    #0.2 PGM = 1'b1;
    repeat (3) @(posedge CLK);
    #(SETTLE);
    check_selects(8'd1 << address, "select after the read");
    repeat (4) @(posedge CLK);
    #0.2 PGM = 1'b0;
    @(posedge CLK);
    #(SETTLE);
    check_selects(8'd0, "select after PGM fell");
    repeat (2) @(posedge CLK);
  endtask

  // RD raised while a select is up with FSOURCE at the program level. No
  // read starts until the edge after PGM's register has cleared, and that
  // read shows the fuse of pattern 0 blown.
  task automatic read_during_program(input logic [2:0] address);
    A = address;
    at_phase(0.2);
    expected_select = edge_time + PERIOD;
    PGM = 1'b1;
    @(posedge CLK);
    #(SETTLE);
    check_selects(8'd1 << address, "select from idle");
    #5.0 fsource = VPROGRAM;
    #20.0 RD = 1'b1;
    #(BLOW_TIME);
    fsource = 0.0;
    blown_now[0] = blown_now[0] | 8'd1 << address;
    #20.0;
    at_phase(0.2);
    PGM = 1'b0;
    @(posedge CLK);
    #(SETTLE);
    check_selects(8'd0, "select after PGM fell");
    @(posedge CLK);
    expect_read(1'b0);
    #0.2 RD = 1'b0;
    wait_close(1'b0);
    repeat (2) @(posedge CLK);
  endtask

  // RST_N asserted in the read's second clock, with SAE high
  task automatic reset_during_read(input bit margin);
    at_phase(0.2);
    RD    = 1'b1;
    TM_EN = margin;
    @(posedge CLK);
    expect_read(margin, 1'b0);
    #0.2;
    RD    = 1'b0;
    TM_EN = 1'b0;
    at_phase(0.5);
    RST_N = 1'b0;
    #(RESET_OFF);
    check_dvalid_low("reset during a read");
    #3.0 RST_N = 1'b1;
    repeat (3) @(posedge CLK);
    check_dvalid_low("after reset");
  endtask

  // RST_N asserted while a select is up with FSOURCE at the program level.
  // The select must fall at once. PGM is dropped during the reset, and the
  // fuse is left unblown because the select was up for a few ns only.
  task automatic reset_during_program(input logic [2:0] address);
    A = address;
    at_phase(0.2);
    expected_select = edge_time + PERIOD;
    PGM = 1'b1;
    @(posedge CLK);
    #1.0 fsource = VPROGRAM;
    repeat (2) @(posedge CLK);
    #0.5 RST_N = 1'b0;
    #(SETTLE);
    check_selects(8'd0, "reset during programming");
    #1.0 fsource = 0.0;
    #1.0 PGM = 1'b0;
    #3.0 RST_N = 1'b1;
    repeat (3) @(posedge CLK);
    #(SETTLE);
    check_selects(8'd0, "after reset");
    check_dvalid_low("after reset during programming");
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    for (int pattern = 0; pattern < PATTERNS; pattern++)
      blown_now[pattern] = BLOWN_ONES[8 * pattern +: 8];

    // reset and reference start
    RST_N      = 1'b0;
    reset_fall = 0.0;
    reset_seen = 1'b1;
    #10.0 EN = 1'b1;
    #10.5 RST_N = 1'b1;
    #(RESET_OFF);
    check_dvalid_low("after the first reset");
    #(EN_WAIT - 10.5 - RESET_OFF);

    // every pattern in both modes, data turned over on each read
    single_read(1'b0);
    single_read(1'b1);
    single_read(1'b0, 1.5);
    single_read(1'b1, 0.7);

    // RD to DVALID handshake, RD at several phases of the clock
    handshake_read(1'b0, 0.1);
    handshake_read(1'b1, 0.5);
    handshake_read(1'b0, 0.5);
    handshake_read(1'b1, 1.1);
    handshake_read(1'b0, 1.1);
    handshake_read(1'b1, 1.6);
    handshake_read(1'b0, 1.6);
    handshake_read(1'b1, 1.9);
    handshake_read(1'b0, 1.9);

    // RD held high
    burst(1'b0, 4);
    burst(1'b1, 3);
    burst(1'b0, 2);

    // TM_EN turned over in the middle of a read
    mode_change_read(1'b0);
    mode_change_read(1'b1);
    mode_change_read(1'b0);

    // PGM and RD in both orders
    program_during_read(3'd6);
    single_read(1'b1);
    read_during_program(3'd5);
    single_read(1'b1);
    single_read(1'b0);

    // RST_N during a read and during programming
    reset_during_read(1'b0);
    single_read(1'b0);
    reset_during_read(1'b1);
    single_read(1'b1);
    reset_during_program(3'd3);
    single_read(1'b0);
    single_read(1'b1);

    // summary
    repeat (8) @(posedge CLK);
    check(reads > 0 && closed == reads, BENCH_COMPLETE,
          $sformatf("%0d reads logged, %0d closed", reads, closed));
    for (int id = 0; id < CHECKS; id++)
      check(made[id] > 0, BENCH_COMPLETE, $sformatf("%s never evaluated", check_name[id]));

    $display("");
    $display("%-20s %8s %8s", "check", "made", "failed");
    for (int id = 0; id < CHECKS; id++)
      $display("%-20s %8d %8d", check_name[id], made[id], failed[id]);
    $display("");
    $display("reads = %0d", reads);
    $display("checks = %0d", checks_made);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
