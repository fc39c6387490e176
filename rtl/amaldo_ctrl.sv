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

  localparam int CoarseAfter = 3;
  localparam int RearmAfter  = 16;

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
  // Start-up hold
  // --------------------------------------------------------------------------

  logic [3:0] hold;      // eight cycles, then run
  logic       running;

  assign running = hold[3];
  assign ready   = running;

  always_ff @(posedge gclk or negedge en) begin
    if (!en)           hold <= '0;
    else if (!running) hold <= hold + 4'd1;
  end

  // --------------------------------------------------------------------------
  // Cut-off flag
  // --------------------------------------------------------------------------

  // cutoff is asynchronous. It is sampled on the rising edge of clk, with the
  // comparator, and used on the falling edge, which leaves this flip-flop
  // half a period to settle before the code registers read it.
  logic cutoff_seen;

  always_ff @(negedge gclk or negedge en) begin
    if (!en) cutoff_seen <= 1'b0;
    else     cutoff_seen <= cutoff;
  end

  // --------------------------------------------------------------------------
  // Decision history
  // --------------------------------------------------------------------------

  logic       up;
  logic       last_up;
  logic [3:0] streak;   // equal decisions in a row, the last one included
  logic       armed;
  logic       coarse_last;
  logic       same;
  logic       coarse_move;
  logic       take_back;

  assign up   = cmp;
  assign same = (up == last_up);

  // A coarse move needs three equal decisions in a row while armed. The
  // first reversal after a coarse move takes that move back and disarms.
  assign coarse_move = armed && same && (streak >= CoarseAfter - 1);
  assign take_back   = armed && !same && coarse_last;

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

  logic [15:0] coarse_code;
  logic [14:0] fine_code;

  assign coarse_code = lowest_run(coarse);
  assign fine_code   = 15'(lowest_run({1'b0, fine}));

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

  assign coarse_up   = {coarse_code[14:0], 1'b1};
  assign coarse_down = {1'b0, coarse_code[15:1]};
  assign fine_up     = {fine_code[13:0], 1'b1};
  assign fine_down   = {1'b0, fine_code[14:1]};

  always_comb begin
    coarse_next    = coarse_code;
    fine_next      = fine_code;
    coarse_changed = 1'b0;

    if (cutoff_seen) begin
      // Large error: the array far exceeds the load, so the code empties at
      // once rather than walking down.
      coarse_next = '0;
      fine_next   = '0;
    end else if (coarse_move || take_back) begin
      if (up && !coarse_full) begin
        coarse_next    = coarse_up;
        coarse_changed = 1'b1;
      end else if (up) begin
        fine_next = '1;
      end else if (!coarse_empty) begin
        coarse_next    = coarse_down;
        coarse_changed = 1'b1;
      end else begin
        fine_next = '0;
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

  // slow makes the array ramp the coarse switches over some tens of ns. The
  // latch is open while clk is high, after the comparator has decided, and
  // holds through the falling edge and the ramp that follows. Carries and
  // borrows stay fast, so that a coarse unit and the fifteen fine units that
  // replace it switch together.
  always_latch begin
    if (!en)        slow = 1'b0;
    else if (!gclk) slow = cutoff_seen || coarse_move || take_back;
  end

  // --------------------------------------------------------------------------
  // Integrator
  // --------------------------------------------------------------------------

  always_ff @(posedge gclk or negedge en) begin
    if (!en) begin
      coarse      <= '0;
      fine        <= '0;
      last_up     <= 1'b0;
      streak      <= '0;
      armed       <= 1'b1;
      coarse_last <= 1'b0;
    end else if (!running) begin
      coarse      <= '0;
      fine        <= '0;
    end else begin
      coarse      <= coarse_next;
      fine        <= fine_next;
      last_up     <= up;
      coarse_last <= coarse_changed && !take_back;

      if (!same)               streak <= 4'd1;
      else if (streak != 4'hf) streak <= streak + 4'd1;

      if (cutoff_seen)                                      armed <= 1'b1;
      else if (take_back)                                   armed <= 1'b0;
      else if (!armed && same && streak >= RearmAfter - 1)  armed <= 1'b1;
    end
  end

endmodule
