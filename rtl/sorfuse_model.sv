// ============================================================================
// sorfuse_model.sv : timed real-number model of the macro
// ============================================================================
// Time unit 1 ns: every T_ parameter is in ns. Currents are in A,
// capacitances in F and voltages in V.

`timescale 1ns / 1ps

module sorfuse_model #(
  parameter real RF0 = 150.0,
  parameter real RF1 = 150.0,
  parameter real RF2 = 150.0,
  parameter real RF3 = 150.0,
  parameter real RF4 = 150.0,
  parameter real RF5 = 150.0,
  parameter real RF6 = 150.0,
  parameter real RF7 = 150.0,
  parameter bit  BL0 = 1'b0,
  parameter bit  BL1 = 1'b0,
  parameter bit  BL2 = 1'b0,
  parameter bit  BL3 = 1'b0,
  parameter bit  BL4 = 1'b0,
  parameter bit  BL5 = 1'b0,
  parameter bit  BL6 = 1'b0,
  parameter bit  BL7 = 1'b0,
  parameter real RBLOWN = 10.0e3,
  parameter real QBLOW  = 1.5e-9,

  // Defaults are the tt figures that the model bench fitted on the
  // extracted row (signoff sim signoff/sorfuse.toml model, corner tt, on
  // the read drivers with the FSOURCE inhibit),
  // except where a line names another source.

  // supply
  parameter real VDD             = 1.2,        // corner supply

  // column loads: I0 * tanh((VDD - V) / knee)
  parameter real I_NORMAL        = 75.72e-6,   // normal load, static points below the threshold
  parameter real V_KNEE_NORMAL   = 0.2342,     // normal load, static points near VDD
  parameter real I_MARGIN        = 25.60e-6,   // margin load, static points below the threshold
  parameter real V_KNEE_MARGIN   = 0.1898,     // margin load, static points near VDD

  // read NMOS, fitted to the static points of both loads
  parameter real R_READ          = 255.3,      // on-resistance with FN at VSS
  parameter real V_PINCH         = 0.4248,     // FN level where the channel pinches off
  parameter real V_SLOPE         = 0.0314,     // slope of the weak-inversion tail
  parameter real K_LENGTH        = 0.696,      // channel-length modulation, 1/V

  // bitline
  parameter real C_BITLINE       = 49.92e-15,  // bitline, from the bitline rise of a 100 kOhm column
  parameter real C_FUSE_NODE     = 93.71e-15,  // FN, same rise above the read NMOS pinch-off
  parameter real V_SENSE         = 0.4422,     // replica bitline, held at the sense threshold

  // sequencer cells, clock edge to output, bench/model_logic.spice
  parameter real T_RWLEN_RISE    = 0.3588,     // rising clock edge
  parameter real T_RWLEN_FALL    = 0.3848,     // falling clock edge
  parameter real T_PREN_FALL     = 0.3529,     // falling clock edge
  parameter real T_PREN_RISE     = 0.3813,     // rising clock edge
  parameter real T_SAE_RISE      = 0.4051,     // rising clock edge
  parameter real T_SAE_FALL      = 0.2315,     // falling clock edge
  parameter real T_DONE_RISE     = 0.3621,     // falling clock edge
  parameter real T_DONE_FALL     = 0.3005,     // rising clock edge
  parameter real T_MRG           = 0.3071,     // rising clock edge

  // read drivers, 50 % to 50 %, bench/model_row.spice
  parameter real T_RWL_RISE      = 0.709,      // RWLEN to RWL
  parameter real T_RWL_FALL      = 0.557,      // PRE to RWL
  parameter real T_LOAD_ON       = 0.437,      // RWLEN to LDNB
  parameter real T_MARGIN_ON     = 0.403,      // RWLEN to LDMB
  parameter real T_LOAD_OFF      = 0.614,      // hold's fall to LDNB and LDMB
  parameter real T_PRE_FALL      = 0.2636,     // PREN to the bitline release
  parameter real T_PRE_RISE      = 0.566,      // SAE to PRE
  parameter real T_SAEN_RISE     = 0.233,      // SAE to SAEN
  parameter real T_SAEN_FALL     = 0.176,      // SAE to SAEN
  parameter real T_SAED_RISE     = 0.059,      // SAEN to SAED
  parameter real T_SAED_FALL     = 0.065,      // SAEN to SAED
  parameter real T_DVALID_RISE   = 0.089,      // SAED to DVALID
  parameter real T_DVALID_FALL   = 0.140,      // DONE to DVALID

  // sense, latch and DOUT buffer
  parameter real T_SENSE_ONE     = 0.148,      // SAEN to DOUT, bitline already high
  parameter real T_SENSE_ZERO    = 0.550,      // SAEN to DOUT, bitline low
  parameter real T_CROSS         = 0.332,      // threshold crossing to DOUT, sense open

  // trip reference
  parameter real T_BIAS          = 1000.0,     // EN to a valid read, the limit of row tripref_startup

  // programming
  parameter real V_PROGRAM       = 3.0,        // lowest FSOURCE that programs, vfs at ss_cold
  parameter real V_INHIBIT       = 0.77,       // FSOURCE that holds reads off, DC trip of sorfuse_fsdet at tt
  parameter real R_PROGRAM       = 28.0,       // program path, from program_current: 24.9 and 22.1 mA at 3.0 V into 100 ohm
  parameter real I_BLOW_MIN      = 1.0e-3,     // current below which no blow charge counts, spice/efuse.spice

  // integration
  parameter real T_STEP          = 0.005,      // bitline step
  parameter real T_BLOW_STEP     = 1.0,        // blow charge step
  parameter logic [7:0] LATCH_INIT = 8'h00     // DOUT at power-up, which the latches leave to chance
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       EN,
  input  logic       RD,
  input  logic       TM_EN,
  input  logic       PGM,
  input  logic [2:0] A,
  input  real        FSOURCE,
  output logic [7:0] DOUT,
  output logic       DVALID
);

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  logic       rwlen_logic;
  logic       pren_logic;
  logic       sae_logic;
  logic       mrg_logic;
  logic       done_logic;
  logic [7:0] SEL;

  sorfuse_seq seq (
    .CLK   (CLK),
    .RST_N (RST_N),
    .RD    (RD),
    .TM_EN (TM_EN),
    .PGM   (PGM),
    .A     (A),
    .RWLEN (rwlen_logic),
    .PREN  (pren_logic),
    .SAE   (sae_logic),
    .MRG   (mrg_logic),
    .SEL   (SEL),
    .DONE  (done_logic)
  );

  // outputs of the synthesised cells
  logic RWLEN;
  logic PREN;
  logic SAE;
  logic MRG;
  logic DONE;

  assign #(T_RWLEN_RISE, T_RWLEN_FALL) RWLEN = rwlen_logic;
  assign #(T_PREN_RISE, T_PREN_FALL)   PREN  = pren_logic;
  assign #(T_SAE_RISE, T_SAE_FALL)     SAE   = sae_logic;
  assign #(T_MRG)                      MRG   = mrg_logic;
  assign #(T_DONE_RISE, T_DONE_FALL)   DONE  = done_logic;

  // ==========================================================================
  // Read drivers
  // ==========================================================================
  // Same gates as sorfuse_rddrv: PRE stays up until RWL is, RWL and the
  // loads stay on until PRE is back, DVALID waits for SAEN to fall.

  logic RWL;
  logic PRE;
  logic SAEN;
  logic SAED;
  logic LDNB;
  logic LDMB;
  logic hold;
  logic wordline_on;
  logic inhibit;

  // While FSOURCE is up, the detector holds RWL and the loads off, so such
  // a read returns zeros.
  assign inhibit     = FSOURCE >= V_INHIBIT;
  assign hold        = RWLEN || SAE;
  assign wordline_on = (RWLEN || !PRE) && !inhibit;

  assign #(T_RWL_RISE, T_RWL_FALL)       RWL    = wordline_on;
  assign #(T_PRE_RISE, T_PRE_FALL)       PRE    = PREN || !RWL || !hold;
  // The load switches open on hold, ahead of PRE, as the driver's HOLD does.
  assign #(T_LOAD_OFF, T_LOAD_ON)        LDNB   = !(hold && !inhibit && !MRG);
  assign #(T_LOAD_OFF, T_MARGIN_ON)      LDMB   = !(hold && !inhibit && MRG);
  assign #(T_SAEN_RISE, T_SAEN_FALL)     SAEN   = SAE;
  assign #(T_SAED_RISE, T_SAED_FALL)     SAED   = !SAEN;
  assign #(T_DVALID_RISE, T_DVALID_FALL) DVALID = DONE && SAED;

  // ==========================================================================
  // Trip reference
  // ==========================================================================
  // A read is valid T_BIAS after EN rises. Each EN edge takes a new stamp,
  // and a wake-up counts only while its stamp is the latest.

  logic        bias_ready = 1'b0;
  int unsigned bias_stamp = 0;
  int unsigned bias_due   = 0;

  always @(EN) begin
    bias_ready = 1'b0;
    bias_stamp++;
    if (EN === 1'b1)
      bias_due <= #(T_BIAS) bias_stamp;
  end

  always @(bias_due)
    if (bias_due == bias_stamp && EN === 1'b1)
      bias_ready = 1'b1;

  // EN already high at time zero raises no event, so it is taken here.
  initial begin
    #0;
    if (EN === 1'b1 && bias_stamp == 0) begin
      bias_stamp++;
      bias_due <= #(T_BIAS) bias_stamp;
    end
  end

  // ==========================================================================
  // Fuses
  // ==========================================================================

  real fresh [8];
  bit  blown [8];
  real charge [8];

  initial begin
    fresh = '{RF0, RF1, RF2, RF3, RF4, RF5, RF6, RF7};
    blown = '{BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7};
    for (int n = 0; n < 8; n++)
      charge[n] = 0.0;
  end

  function automatic real fuse(input int n);
    return blown[n] ? RBLOWN : fresh[n];
  endfunction

  // A selected fuse with FSOURCE at program level collects the charge of
  // its current above I_BLOW_MIN, and blows at QBLOW.
  always begin : blow
    wait ((|SEL) === 1'b1 && FSOURCE >= V_PROGRAM);
    #(T_BLOW_STEP);
    for (int n = 0; n < 8; n++) begin
      real current;
      if (SEL[n] === 1'b1 && FSOURCE >= V_PROGRAM && !blown[n]) begin
        current = FSOURCE / (fuse(n) + R_PROGRAM);
        if (current > I_BLOW_MIN)
          charge[n] += (current - I_BLOW_MIN) * T_BLOW_STEP * 1.0e-9;
        if (charge[n] >= QBLOW)
          blown[n] = 1'b1;
      end
    end
  end

  // ==========================================================================
  // Read NMOS
  // ==========================================================================
  // A charge-based long-channel NMOS with its gate at VDD: the current from
  // BL to FN is gain (F(V_PINCH - V_FN) - F(V_PINCH - V_BL)), with a length
  // term on the drain-source voltage. F runs from exponential below
  // pinch-off to square law above it.

  function automatic real softplus(input real z);
    return (z > 30.0) ? z : $ln(1.0 + $exp(z));
  endfunction

  function automatic real charge_f(input real x);
    real s;
    s = V_SLOPE * softplus(x / (2.0 * V_SLOPE));
    return 2.0 * s * s;
  endfunction

  function automatic real charge_df(input real x);
    real z;
    z = x / (2.0 * V_SLOPE);
    return 2.0 * V_SLOPE * softplus(z) / (1.0 + $exp(-z));
  endfunction

  real gain;

  initial gain = 1.0 / (R_READ * charge_df(V_PINCH));

  // current from BL to FN
  function automatic real read_current(input real vfn, input real vbl);
    real vds;
    vds = vbl - vfn;
    return gain * (charge_f(V_PINCH - vfn) - charge_f(V_PINCH - vbl))
         * (1.0 + K_LENGTH * ((vds < 0.0) ? -vds : vds));
  endfunction

  // derivatives of read_current by vfn and by vbl
  function automatic real read_dfn(input real vfn, input real vbl);
    real vds;
    real sign;
    vds  = vbl - vfn;
    sign = (vds < 0.0) ? -1.0 : 1.0;
    return gain * (-charge_df(V_PINCH - vfn) * (1.0 + K_LENGTH * sign * vds)
                     - (charge_f(V_PINCH - vfn) - charge_f(V_PINCH - vbl)) * K_LENGTH * sign);
  endfunction

  function automatic real read_dbl(input real vfn, input real vbl);
    real vds;
    real sign;
    vds  = vbl - vfn;
    sign = (vds < 0.0) ? -1.0 : 1.0;
    return gain * (charge_df(V_PINCH - vbl) * (1.0 + K_LENGTH * sign * vds)
                     + (charge_f(V_PINCH - vfn) - charge_f(V_PINCH - vbl)) * K_LENGTH * sign);
  endfunction

  // FN where the read NMOS current meets the fuse current, by Newton's
  // method inside a shrinking bracket, from the previous solution
  function automatic real fuse_node(input real start, input real vbl, input real vfs,
                                    input real resistance);
    real low;
    real high;
    real vfn;
    real error;
    real slope;
    real next;
    low  = (vbl < vfs) ? vbl : vfs;
    high = (vbl < vfs) ? vfs : vbl;
    vfn  = (start < low) ? low : ((start > high) ? high : start);
    for (int iteration = 0; iteration < 40; iteration++) begin
      error = read_current(vfn, vbl) - (vfn - vfs) / resistance;
      if (error > 0.0)
        low = vfn;
      else
        high = vfn;
      if ((error < 0.0 ? -error : error) < 1.0e-12 || high - low < 1.0e-9)
        break;
      slope = read_dfn(vfn, vbl) - 1.0 / resistance;
      next  = vfn - error / slope;
      vfn   = (next > low && next < high) ? next : 0.5 * (low + high);
    end
    return vfn;
  endfunction

  // ==========================================================================
  // Bitlines
  // ==========================================================================
  // While PRE is down each bitline integrates the load current less the
  // fuse current on its own capacitance and the share of the FN
  // capacitance that FN follows. FN is solved at every step: its time
  // constant is some 20 ps against nanoseconds on the bitline.

  real        bitline [8];
  real        fuse_level [8];
  logic [7:0] sensed = 8'h00;

  initial
    for (int n = 0; n < 8; n++) begin
      bitline[n]    = 0.0;
      fuse_level[n] = 0.0;
    end

  function automatic real load_current(input real vbl);
    real current;
    current = 0.0;
    if (EN === 1'b1) begin
      if (LDNB === 1'b0)
        current += I_NORMAL * $tanh((VDD - vbl) / V_KNEE_NORMAL);
      if (LDMB === 1'b0)
        current += I_MARGIN * $tanh((VDD - vbl) / V_KNEE_MARGIN);
    end
    return current;
  endfunction

  task automatic step_bitlines();
    for (int n = 0; n < 8; n++) begin
      real vbl;
      real vfn;
      real follow;
      real fuse_current;
      vbl = bitline[n];
      if (RWL === 1'b1) begin
        vfn          = fuse_node(fuse_level[n], vbl, FSOURCE, fuse(n));
        follow       = read_dbl(vfn, vbl) / (1.0 / fuse(n) - read_dfn(vfn, vbl));
        fuse_current = (vfn - FSOURCE) / fuse(n);
      end else begin
        vfn          = FSOURCE;
        follow       = 0.0;
        fuse_current = 0.0;
      end
      vbl += T_STEP * 1.0e-9 * (load_current(vbl) - fuse_current)
           / (C_BITLINE + C_FUSE_NODE * follow);
      bitline[n]    = (vbl < 0.0) ? 0.0 : ((vbl > VDD) ? VDD : vbl);
      fuse_level[n] = vfn;
      sensed[n]     = bitline[n] > V_SENSE;
    end
  endtask

  always begin : bitlines
    wait (PRE === 1'b0);
    while (PRE === 1'b0) begin
      #(T_STEP);
      step_bitlines();
    end
    for (int n = 0; n < 8; n++) begin
      bitline[n]    = 0.0;
      fuse_level[n] = 0.0;
    end
    sensed = 8'h00;
  end

  // ==========================================================================
  // Sense, latch and DOUT
  // ==========================================================================
  // The latch is open while SAEN is high. DOUT follows it by T_SENSE_ONE or
  // T_SENSE_ZERO when SAEN opens it, by T_CROSS when a bitline crosses the
  // threshold while it is open. Every change takes a new stamp, and DOUT
  // takes only the latest, so a value still on its way can be overtaken.

  initial DOUT = LATCH_INIT;

  for (genvar n = 0; n < 8; n++) begin : column
    logic        held   = LATCH_INIT[n];
    logic        target = LATCH_INIT[n];
    logic        open   = 1'b0;
    int unsigned stamp  = 0;
    int unsigned due    = 0;

    always @(SAEN or sensed[n] or bias_ready) begin
      logic opened;
      logic value;
      real  delay;
      opened = SAEN === 1'b1 && open !== 1'b1;
      open   = SAEN;
      if (SAEN === 1'b1) begin
        value = bias_ready ? sensed[n] : 1'bx;
        if (value !== held) begin
          held   = value;
          target = value;
          if (value === 1'b1)
            delay = opened ? T_SENSE_ONE : T_CROSS;
          else
            delay = T_SENSE_ZERO;
          stamp++;
          due <= #(delay) stamp;
        end
      end
    end

    always @(due)
      if (due == stamp)
        DOUT[n] = target;
  end

endmodule
