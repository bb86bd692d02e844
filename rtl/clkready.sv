`timescale 1ns / 1ps

module clkready #(
    parameter int COUNT = 1024
) (
    input  logic clk_sq,
    input  logic bias_good,
    input  logic amp_good,
    output logic clk_out,
    output logic ready
);

  localparam int WIDTH = $clog2(COUNT);

  logic reset_meta, reset_n;
  logic good_meta, good_sync;
  logic [WIDTH-1:0] cycles;
  logic gate_enable;

  // reset synchroniser: asserts at once, releases on clk_sq
  always_ff @(posedge clk_sq or negedge bias_good) begin
    if (!bias_good) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // amplitude-good synchroniser
  always_ff @(posedge clk_sq or negedge reset_n) begin
    if (!reset_n) begin
      good_meta <= 1'b0;
      good_sync <= 1'b0;
    end else begin
      good_meta <= amp_good;
      good_sync <= good_meta;
    end
  end

  // qualifying count, restarted by any drop of amp_good
  always_ff @(posedge clk_sq or negedge reset_n) begin
    if (!reset_n) begin
      cycles <= '0;
      ready  <= 1'b0;
    end else if (!ready) begin
      if (!good_sync) begin
        cycles <= '0;
      end else if (cycles == WIDTH'(COUNT - 1)) begin
        ready <= 1'b1;
      end else begin
        cycles <= cycles + 1'b1;
      end
    end
  end

  // glitch-free gate: the latch opens only while clk_sq is low, and the
  // reset clears it so that clk_out cannot hold a stale high. The clear is
  // bias_good itself rather than reset_n, because reset_n is released on a
  // rising edge of clk_sq and would then switch the latch's gate while
  // clk_sq is high.
  always_latch begin
    if (!bias_good) gate_enable = 1'b0;
    else if (!clk_sq) gate_enable = ready;
  end

  assign clk_out = clk_sq & gate_enable;

endmodule
