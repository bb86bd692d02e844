`timescale 1ns / 1ps

module clkready_reset;

  localparam int LEVELS = 3;
  localparam logic [LEVELS-1:0] HELD = 3'bx10;

  // BGOOD powers up unknown, so that its fall to 0 is an event
  logic bias_good = 1'bx;

  logic [LEVELS*LEVELS-1:0] clk_out, ready;

  logic [LEVELS*LEVELS-1:0] clk_unknown = '0, ready_unknown = '0;
  bit checking = 1'b0;

  // every held CLKSQ level against every held AGOOD level
  for (genvar clock = 0; clock < LEVELS; clock++) begin : held_clock
    for (genvar good = 0; good < LEVELS; good++) begin : held_good
      localparam int CASE = clock * LEVELS + good;

      clkready dut (
          .clk_sq   (HELD[clock]),
          .bias_good(bias_good),
          .amp_good (HELD[good]),
          .clk_out  (clk_out[CASE]),
          .ready    (ready[CASE])
      );
    end
  end

  initial begin
    #10 bias_good = 1'b0;
    #10 checking = 1'b1;
    #480 bias_good = 1'b1;
    #1000 checking = 1'b0;
  end

  always #5 begin
    if (checking) begin
      for (int index = 0; index < LEVELS * LEVELS; index++) begin
        if ($isunknown(clk_out[index])) clk_unknown[index] = 1'b1;
        if ($isunknown(ready[index])) ready_unknown[index] = 1'b1;
      end
    end
  end

  final begin
    for (int index = 0; index < LEVELS * LEVELS; index++) begin
      if (clk_unknown[index] || ready_unknown[index])
        $display("reset: CLKSQ held at %b and AGOOD at %b leaves CLK %b, READY %b",
                 HELD[index/LEVELS], HELD[index%LEVELS], clk_out[index], ready[index]);
    end
    $display("unknown_outputs = %0d", $countones(clk_unknown) + $countones(ready_unknown));
  end

  initial #2000 $finish;

endmodule
