// ----------------------------------------------------------------------------
// ctrl_random_tb.sv   controller from random power-up states
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_random_tb;

  localparam int Runs            = 200;
  localparam int Seed            = 20261222;
  localparam int Cycles          = 400;
  localparam int SettleBy        = 300;
  localparam int MaxUnits        = 16 * 16 + 15;
  localparam int CutAbove        = 24;  // units over target at which the plant cuts MPA off
  localparam int DeepAfter       = 5;   // first step up of a walk that blanks one update
  localparam int CoarseAfter     = 3;   // equal decisions for a coarse move
  localparam int CoarseFromEmpty = 2;   // the same from an empty coarse register

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  // The clock starts high, so the clock-gate latch is transparent at time
  // zero and takes the forced state of the synchroniser.
  logic clk = 1'b1;
  int   cycle = 0;

  always #50 clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  int failures [Runs];
  int unknowns [Runs];
  int settle   [Runs];

  // --------------------------------------------------------------------------
  // Controllers, each with its own plant
  // --------------------------------------------------------------------------

  for (genvar run = 0; run < Runs; run++) begin : runs

    logic        en = 1'b1;
    logic        cmp = 1'b0;
    logic        cutoff;
    logic [15:0] coarse;
    logic [14:0] fine;
    logic        slow;
    logic        ready;
    int          target;
    int          units;
    int          last_units;
    int          settled_at;

    amaldo_ctrl dut (
      .clk    (clk),
      .en     (en),
      .cmp    (cmp),
      .cutoff (cutoff),
      .coarse (coarse),
      .fine   (fine),
      .slow   (slow),
      .ready  (ready)
    );

    assign units  = 16 * $countones(coarse) + $countones(fine);
    assign cutoff = units > target + CutAbove;

    // Random state of every register, forced and released at time zero
    initial begin : power_up
      int seed;
      // Neighbouring seeds give related first draws, so a few are dropped.
      seed = Seed + 7919 * run;
      repeat (4) void'($random(seed));
      target = {$random(seed)} % (MaxUnits + 1);
      force dut.sync        = $random(seed);
      force dut.running     = $random(seed);
      force dut.kill        = $random(seed);
      force dut.cutoff_seen = $random(seed);
      force dut.coarse_bits = $random(seed);
      force dut.fine_bits   = $random(seed);
      force dut.last_up     = $random(seed);
      force dut.streak      = $random(seed);
      force dut.walk        = $random(seed);
      force dut.blank       = $random(seed);
      #0;
      release dut.sync;
      release dut.running;
      release dut.kill;
      release dut.cutoff_seen;
      release dut.coarse_bits;
      release dut.fine_bits;
      release dut.last_up;
      release dut.streak;
      release dut.walk;
      release dut.blank;
      failures[run] = 0;
      unknowns[run] = 0;
      settled_at    = 0;
      last_units    = -1;
    end

    // Plant: up while fewer units are on than the load needs
    always @(posedge clk) cmp <= units < target;

    // Switch speed at each code update: a carry or borrow must be fast, and
    // any other change of a proper coarse code slow. The two updates after
    // one of the first three slow steps up of a walk, the update after a
    // later one, and the three after a slow step down must leave the code
    // alone, unless they clear it.
    int   coarse_before;
    int   fine_before;
    logic slow_before;
    logic proper_before;
    int   ramped;
    int   ramp_before;
    int   steps_up;
    logic carry_or_borrow;
    logic cmp_before;
    int   equal_ups;        // equal decisions that the controller used, up or down
    logic last_cmp;
    logic counted;          // equal_ups counts from a reversal, as streak does
    logic down_before;      // the last used update stepped the coarse code down
    logic ready_before;
    int   quiet;            // updates left before a cut-off no longer blurs the count
    logic held_off;         // set by the cut-off check below

    initial held_off = 1'b0;

    initial ramped = 0;
    // The walk that a random state starts in may already be deep.
    initial steps_up = DeepAfter;

    initial begin
      equal_ups   = 0;
      last_cmp    = 1'b0;
      counted     = 1'b0;
      down_before = 1'b0;
      quiet       = 0;
    end

    always @(negedge clk) begin
      coarse_before = $countones(coarse);
      fine_before   = $countones(fine);
      slow_before   = slow;
      cmp_before    = cmp;
      ready_before  = ready;
      ramp_before   = ramped;
      proper_before = ready && (coarse & (coarse + 16'd1)) == 0
                      && (fine & (fine + 15'd1)) == 0;
      #1;
      ramped = ramp_before > 0 ? ramp_before - 1 : 0;
      if (!ready) steps_up = 0;
      else if (!proper_before) steps_up = DeepAfter;
      else if ($countones(coarse) == coarse_before && $countones(fine) != fine_before)
        steps_up = 0;
      // A coarse step up, other than a take-back, needs three equal
      // decisions, or two from an empty coarse register.
      // The start-up hold restarts the controller's count, while a cut-off
      // and the clear after it leave the count unknown until a reversal.
      if (dut.kill || held_off) quiet = 3;
      else if (quiet > 0)       quiet--;
      if (!ready_before) begin
        counted   = 1'b1;
        equal_ups = 0;
      end else if (quiet > 0) begin
        counted   = 1'b0;
        equal_ups = 0;
      end else if (ramp_before == 0) begin
        if (equal_ups > 0 && cmp_before != last_cmp) counted = 1'b1;
        equal_ups = (equal_ups > 0 && cmp_before == last_cmp) ? equal_ups + 1 : 1;
        last_cmp  = cmp_before;
        if (proper_before && counted && !down_before && $countones(coarse) == coarse_before + 1
            && !(fine_before == 15 && fine == 0)
            && equal_ups < (coarse_before == 0 ? CoarseFromEmpty : CoarseAfter)) begin
          failures[run]++;
          $display("run %0d cycle %0d: coarse step up after %0d equal decisions",
                   run, cycle, equal_ups);
        end
        down_before = $countones(coarse) == coarse_before - 1
                      && !(fine_before == 0 && fine == 15'h7fff);
      end
      if (proper_before && !$isunknown(coarse) && !$isunknown(fine)
          && !$isunknown(slow_before)) begin
        if (ramp_before > 0 && units != 0
            && ($countones(coarse) != coarse_before || $countones(fine) != fine_before)) begin
          failures[run]++;
          $display("run %0d cycle %0d: the update after a coarse ramp moved the code", run, cycle);
        end
        // With the coarse register unchanged, the fine code moves by one
        // unit at most, also where a coarse move meets a full or empty
        // coarse register; only a cut-off clears it at once.
        if ($countones(coarse) == coarse_before && !dut.kill && !held_off
            && ($countones(fine) > fine_before + 1 || $countones(fine) < fine_before - 1)) begin
          failures[run]++;
          $display("run %0d cycle %0d: fine %0d to %0d with coarse %0d unchanged",
                   run, cycle, fine_before, $countones(fine), coarse_before);
        end
        if ($countones(coarse) != coarse_before) begin
          carry_or_borrow =
              ($countones(coarse) == coarse_before + 1 && fine_before == 15 && fine == 0)
              || ($countones(coarse) == coarse_before - 1 && fine_before == 0 && fine == 15'h7fff);
          if (carry_or_borrow || $countones(coarse) < coarse_before) steps_up = 0;
          else steps_up++;
          if (!carry_or_borrow) begin
            if ($countones(coarse) < coarse_before) ramped = 3;
            else ramped = steps_up >= DeepAfter ? 1 : 2;
          end
          if (carry_or_borrow == slow_before) begin
            failures[run]++;
            $display("run %0d cycle %0d: coarse %0d to %0d, fine %0d to %0d, slow %b",
                     run, cycle, coarse_before, $countones(coarse), fine_before,
                     $countones(fine), slow_before);
          end
        end
      end
    end

    // Cut-off: every switch off at once, with slow high, and still off after
    // the next code update, which has either cleared the code or will be
    // followed by a clear.
    realtime cut_at;

    always @(posedge cutoff) begin
      if (ready) begin
        held_off = 1'b1;
        cut_at   = $realtime;
        #0.5;
        if (units != 0 || slow !== 1'b1) begin
          failures[run]++;
          $display("run %0d cycle %0d: cutoff left %0d units on, slow %b", run, cycle, units, slow);
        end
      end
    end

    always @(negedge clk) begin
      #1;
      if (held_off && $realtime > cut_at + 1.5) begin
        held_off = 1'b0;
        if (units != 0) begin
          failures[run]++;
          $display("run %0d cycle %0d: %0d units on after the update that follows a cutoff",
                   run, cycle, units);
        end
      end
    end

    always @(units) begin
      if (held_off && units != 0) begin
        failures[run]++;
        $display("run %0d cycle %0d: %0d units back on before the clear", run, cycle, units);
      end
    end

    // Checks, half a period after each code update. Icarus 13 reports an
    // unknown for some concatenations wider than 32 bits, so the outputs are
    // tested in parts.
    always @(posedge clk) begin
      if ($isunknown(coarse) || $isunknown(fine) || $isunknown({slow, ready})) begin
        unknowns[run]++;
      end else begin
        if (cycle > 4 && (coarse & (coarse + 16'd1)) != 16'd0) begin
          failures[run]++;
          $display("run %0d cycle %0d: coarse %b is not a thermometer code", run, cycle, coarse);
        end
        if (cycle > 4 && (fine & (fine + 15'd1)) != 15'd0) begin
          failures[run]++;
          $display("run %0d cycle %0d: fine %b is not a thermometer code", run, cycle, fine);
        end
        if (cycle > 12 && !ready) begin
          failures[run]++;
          $display("run %0d cycle %0d: ready low", run, cycle);
        end
        // settled: within one unit below the target, moving by one unit at most
        if (units > target || units < target - 1
            || (last_units >= 0 && (units > last_units + 1 || units < last_units - 1)))
          settled_at = 0;
        else if (settled_at == 0)
          settled_at = cycle;
      end
      last_units = units;
    end

    initial begin : settle
      #(100 * Cycles + 60);
      settle[run] = settled_at;
      if (settled_at == 0 || settled_at > SettleBy) begin
        failures[run]++;
        $display("run %0d: target %0d, %0d units at the end, not settled by cycle %0d",
                 run, target, units, SettleBy);
      end
    end

  end

  // --------------------------------------------------------------------------
  // Verdict
  // --------------------------------------------------------------------------

  initial begin : verdict
    int total_failures;
    int total_unknowns;
    int slowest;
    #(100 * Cycles + 75);
    total_failures = 0;
    total_unknowns = 0;
    slowest        = 0;
    for (int run = 0; run < Runs; run++) begin
      total_failures += failures[run];
      total_unknowns += unknowns[run];
      if (settle[run] > slowest) slowest = settle[run];
    end
    $display("runs = %0d", Runs);
    $display("cycles = %0d", Cycles);
    $display("settled_by = %0d", slowest);
    $display("failures = %0d", total_failures);
    $display("unknowns = %0d", total_unknowns);
    $finish;
  end

endmodule
