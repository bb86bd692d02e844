`timescale 1ns / 1ps

// The ngspice bridge sets the inputs at time zero before the always blocks
// wait on them, so a BGOOD that is low from the start gives no negedge and
// the flip-flops keep X. A 1 ps high pulse on the reset input at time zero
// makes the low level an event, as a level-sensitive clear is in silicon.
module clkready_cosim (
    input  logic clk_sq,
    input  logic bias_good,
    input  logic amp_good,
    output logic clk_out,
    output logic ready
);

  logic power_on = 1'b1;
  initial #0.001 power_on = 1'b0;

  clkready qualifier (
      .clk_sq   (clk_sq),
      .bias_good(power_on | bias_good),
      .amp_good (amp_good),
      .clk_out  (clk_out),
      .ready    (ready)
  );

endmodule
