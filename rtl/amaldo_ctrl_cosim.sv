// ----------------------------------------------------------------------------
// amaldo_ctrl_cosim.sv   controller with one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice's d_cosim connects ports by position, so the controller is seen
// through exactly one input vector and one output vector.
module amaldo_ctrl_cosim (
  input  logic [2:0]  inputs,    // {cmp, en, clk}
  output logic [31:0] outputs    // {ready, fine, coarse}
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
    .coarse (outputs[15:0]),
    .fine   (outputs[30:16]),
    .ready  (outputs[31])
  );

endmodule
