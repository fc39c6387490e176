// ----------------------------------------------------------------------------
// amaldo_ctrl.sv   coarse and fine shift-register integrator
// ----------------------------------------------------------------------------

module amaldo_ctrl (
  input  logic        clk,
  input  logic        en,
  input  logic        cmp,
  input  logic        cutoff,
  output logic [15:0] coarse,
  output logic [14:0] fine,
  output logic        slow,
  output logic        ready
);

  localparam int HoldCycles      = 8;
  localparam int CoarseAfter     = 3;
  localparam int CoarseFromEmpty = 2;
  localparam int RearmAfter      = 16;
  localparam int BlankAfterUp    = 2;
  localparam int BlankDeepUp     = 1;
  localparam int DeepAfter       = 5;
  localparam int BlankAfterDown  = 3;
  localparam int BlankAfterClear = 1;

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  // The code moves on the falling edge of clk, half a period after the
  // comparator has decided, so every register runs on the inverted clock.
  logic clk_n;
  logic gclk;
  logic [1:0] sync;

  assign clk_n = ~clk;

  always_ff @(posedge clk_n or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk_n),
    .GATE (sync[1]),
    .GCLK (gclk)
  );

  // --------------------------------------------------------------------------
  // Cut-off flag
  // --------------------------------------------------------------------------

  // cutoff is asynchronous. It sets kill at once, which turns every switch
  // off without waiting for the clock, and kill holds them off until the
  // registers have been cleared. Otherwise the flag would fall as soon as
  // MPA conducted again, and the switches would come back.
  logic kill;
  logic kill_load;
  logic cutoff_seen;

  // kill is sampled on the rising edge of clk, with the comparator, and used
  // on the falling edge, which leaves cutoff_seen half a period to settle
  // before the code registers read it.
  always_ff @(negedge gclk or negedge en) begin
    if (!en) cutoff_seen <= 1'b0;
    else     cutoff_seen <= kill;
  end

  // One asynchronous load serves both the reset and the set, because the
  // synthesis front end takes only one. It maps onto a flip-flop with set
  // and reset.
  assign kill_load = !en || cutoff;

  always_ff @(posedge gclk or posedge kill_load) begin
    if (kill_load)        kill <= en;
    else if (cutoff_seen) kill <= 1'b0;
  end

  // --------------------------------------------------------------------------
  // Decision history
  // --------------------------------------------------------------------------

  logic       running;
  logic       up;
  logic       last_up;
  logic [3:0] streak;   // equal decisions in a row, the last one included
  logic [2:0] walk;     // armed, and the coarse moves in a row
  logic       armed;
  logic       coarse_last;
  logic       deep;
  logic [1:0] blank;    // decisions still to drop while a coarse unit ramps
  logic       same;
  logic       coarse_move;
  logic       take_back;

  // walk is 0 while disarmed and 1 while armed. Each coarse move of rule 5
  // counts it up, to Deep after four moves in a row.
  localparam logic [2:0] Disarmed = 3'd0;
  localparam logic [2:0] Armed    = 3'd1;
  localparam logic [2:0] Deep     = 3'(DeepAfter);

  assign ready = running;
  assign up    = cmp;
  assign same  = (up == last_up);

  assign armed       = walk != Disarmed;
  assign coarse_last = walk > Armed;

  // From the fifth step up of a walk on, one decision is blanked, not two.
  // Four whole units that left MPA above its set current make a unit small
  // enough that a decision seeing part of the ramp can walk at most one unit
  // too far and still leaves MPA far above the cut-off threshold.
  assign deep = walk >= Deep;

  // --------------------------------------------------------------------------
  // Thermometer codes
  // --------------------------------------------------------------------------

  // Each register is read as the thermometer code of its lowest run of ones.
  // A register that powers up holding any other pattern (VIN ramping with EN
  // already high) is therefore rewritten as a proper code at the first edge.
  function automatic logic [15:0] lowest_run(input logic [15:0] bits);
    lowest_run[0] = bits[0];
    for (int i = 1; i < 16; i++) lowest_run[i] = lowest_run[i-1] & bits[i];
  endfunction

  logic [15:0] coarse_bits;
  logic [14:0] fine_bits;
  logic [15:0] coarse_code;
  logic [14:0] fine_code;

  assign coarse_code = lowest_run(coarse_bits);
  assign fine_code   = 15'(lowest_run({1'b0, fine_bits}));

  // --------------------------------------------------------------------------
  // Saturating code arithmetic
  // --------------------------------------------------------------------------

  logic coarse_full, coarse_empty, fine_full, fine_empty;
  logic [15:0] coarse_up, coarse_down;
  logic [14:0] fine_up, fine_down;
  logic [15:0] coarse_next;
  logic [14:0] fine_next;
  logic        coarse_changed;

  assign coarse_full  = coarse_code[15];
  assign coarse_empty = !coarse_code[0];
  assign fine_full    = fine_code[14];
  assign fine_empty   = !fine_code[0];

  // A coarse move needs three equal decisions in a row while armed, or two
  // up from an empty coarse register, where a walk after a release starts.
  // The first reversal after a coarse move takes that move back and disarms.
  assign coarse_move = armed && same
                       && (streak >= CoarseAfter - 1
                           || (up && coarse_empty && streak >= CoarseFromEmpty - 1));
  assign take_back   = armed && !same && coarse_last;

  assign coarse_up   = {coarse_code[14:0], 1'b1};
  assign coarse_down = {1'b0, coarse_code[15:1]};
  assign fine_up     = {fine_code[13:0], 1'b1};
  assign fine_down   = {1'b0, fine_code[14:1]};

  always_comb begin
    coarse_next    = coarse_code;
    fine_next      = fine_code;
    coarse_changed = 1'b0;

    if (coarse_move || take_back) begin
      if (up && !coarse_full) begin
        coarse_next    = coarse_up;
        coarse_changed = 1'b1;
      end else if (up) begin
        // Coarse register full: the move becomes one fine step, so that
        // the code never jumps by fifteen fine units at once.
        if (!fine_full) fine_next = fine_up;
      end else if (!coarse_empty) begin
        coarse_next    = coarse_down;
        coarse_changed = 1'b1;
      end else begin
        // Coarse register empty: one fine step down, for the same reason.
        if (!fine_empty) fine_next = fine_down;
      end
    end else if (up) begin
      if (!fine_full) begin
        fine_next = fine_up;
      end else if (!coarse_full) begin
        fine_next   = '0;
        coarse_next = coarse_up;
      end
    end else begin
      if (!fine_empty) begin
        fine_next = fine_down;
      end else if (!coarse_empty) begin
        fine_next   = '1;
        coarse_next = coarse_down;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Switch speed
  // --------------------------------------------------------------------------

  // slow makes the array ramp the coarse switches over 100 to 250 ns. The
  // latch is open while clk is high, after the comparator has decided, and
  // holds through the falling edge. It stays high through the blanked cycles
  // that follow a ramp, so the ramp is never cut short. Carries and borrows
  // stay fast, so that a coarse unit and the fifteen fine units that replace
  // it switch together.
  logic slow_held;

  always_latch begin
    if (!en)        slow_held = 1'b0;
    else if (!gclk) slow_held = cutoff_seen || blank != 0 || coarse_move || take_back;
  end

  assign slow = slow_held || kill;

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  assign coarse = kill ? '0 : coarse_bits;
  assign fine   = kill ? '0 : fine_bits;

  // --------------------------------------------------------------------------
  // Integrator
  // --------------------------------------------------------------------------

  // While not running, streak counts the start-up hold, so the hold needs no
  // counter of its own.
  always_ff @(posedge gclk or negedge en) begin
    if (!en) begin
      running     <= 1'b0;
      coarse_bits <= '0;
      fine_bits   <= '0;
      last_up     <= 1'b0;
      streak      <= '0;
      walk        <= Armed;
      blank       <= '0;
    end else if (!running) begin
      coarse_bits <= '0;
      fine_bits   <= '0;
      walk        <= Armed;
      blank       <= '0;
      if (streak >= HoldCycles - 1) begin
        running <= 1'b1;
        streak  <= '0;
      end else begin
        streak  <= streak + 4'd1;
      end
    end else if (cutoff_seen) begin
      // Clear, with the switches already off since kill rose
      coarse_bits <= '0;
      fine_bits   <= '0;
      last_up     <= up;
      walk        <= Armed;
      blank       <= coarse_empty ? 2'd0 : 2'(BlankAfterClear);
      if (!same)               streak <= 4'd1;
      else if (streak != 4'hf) streak <= streak + 4'd1;
    end else if (blank != 0) begin
      // A decision taken while a coarse unit ramps would see only part of
      // the step, and a walk that overshoots by one more unit can cut MPA
      // off at ff_hot, so the decision is dropped and nothing else moves.
      blank <= blank - 2'd1;
    end else begin
      coarse_bits <= coarse_next;
      fine_bits   <= fine_next;
      last_up     <= up;
      if (!coarse_changed)         blank <= 2'd0;
      else if (!up)                blank <= 2'(BlankAfterDown);
      else if (deep && !take_back) blank <= 2'(BlankDeepUp);
      else                         blank <= 2'(BlankAfterUp);

      if (!same)               streak <= 4'd1;
      else if (streak != 4'hf) streak <= streak + 4'd1;

      if (take_back)                                       walk <= Disarmed;
      else if (coarse_changed)                             walk <= deep ? Deep : walk + 3'd1;
      else if (armed)                                      walk <= Armed;
      else if (same && streak >= RearmAfter - 1)           walk <= Armed;
    end
  end

endmodule
