// ----------------------------------------------------------------------------
// amaldo_ctrl_cosim.sv   controller with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's d_cosim connects ports by position, so the controller is seen
// through one input vector and as few output vectors as possible. The Icarus
// interface of d_cosim carries at most 32 bits a vector (a 33-bit vector
// hangs it), so slow leaves through a second output vector. Icarus keeps the
// declared port order.
module amaldo_ctrl_cosim (
  input  logic [3:0]  inputs,    // {cutoff, cmp, en, clk}
  output logic [31:0] outputs,   // {ready, fine, coarse}
  output logic [0:0]  speed      // {slow}
);

  // The view starts from reset, as after EN has been low, so that a bench
  // can begin at its enabled operating point.
  logic power_on = 1'b1;
  initial begin
    #0.001 power_on = 1'b0;
    #0.001 power_on = 1'b1;
  end

  amaldo_ctrl controller (
    .clk    (inputs[0]),
    .en     (inputs[1] & power_on),
    .cmp    (inputs[2]),
    .cutoff (inputs[3]),
    .coarse (outputs[15:0]),
    .fine   (outputs[30:16]),
    .slow   (speed[0]),
    .ready  (outputs[31])
  );

endmodule
