// ----------------------------------------------------------------------------
// amaldo_ctrl.sv   coarse and fine shift-register integrator
// ----------------------------------------------------------------------------

module amaldo_ctrl (
  input  logic        clk,
  input  logic        en,
  input  logic        cmp,
  output logic [15:0] coarse,
  output logic [14:0] fine,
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
  // Saturating code arithmetic
  // --------------------------------------------------------------------------

  logic coarse_full, coarse_empty, fine_full, fine_empty;
  logic [15:0] coarse_next;
  logic [14:0] fine_next;
  logic        coarse_changed;

  assign coarse_full  = coarse[15];
  assign coarse_empty = !coarse[0];
  assign fine_full    = fine[14];
  assign fine_empty   = !fine[0];

  always_comb begin
    coarse_next    = coarse;
    fine_next      = fine;
    coarse_changed = 1'b0;

    if (coarse_move || take_back) begin
      if (up && !coarse_full) begin
        coarse_next    = {coarse[14:0], 1'b1};
        coarse_changed = 1'b1;
      end else if (up) begin
        fine_next = '1;
      end else if (!coarse_empty) begin
        coarse_next    = {1'b0, coarse[15:1]};
        coarse_changed = 1'b1;
      end else begin
        fine_next = '0;
      end
    end else if (up) begin
      if (!fine_full) begin
        fine_next = {fine[13:0], 1'b1};
      end else if (!coarse_full) begin
        fine_next      = '0;
        coarse_next    = {coarse[14:0], 1'b1};
      end
    end else begin
      if (!fine_empty) begin
        fine_next = {1'b0, fine[14:1]};
      end else if (!coarse_empty) begin
        fine_next      = '1;
        coarse_next    = {1'b0, coarse[15:1]};
      end
    end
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
    end else if (running) begin
      coarse      <= coarse_next;
      fine        <= fine_next;
      last_up     <= up;
      coarse_last <= coarse_changed && !take_back;

      if (!same)               streak <= 4'd1;
      else if (streak != 4'hf) streak <= streak + 4'd1;

      if (take_back)                                        armed <= 1'b0;
      else if (!armed && same && streak >= RearmAfter - 1)  armed <= 1'b1;
    end
  end

endmodule
