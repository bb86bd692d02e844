`timescale 1ns / 1ps

module xo16m_model_run #(
    parameter real ENABLE_S = 2.0e-6,
    parameter real SAMPLE_S = 1.0e-6,
    parameter real SETTLE_S = 3.0e-3,
    parameter real LIMIT_S = 40.0e-3
);

  logic EN = 1'b0;
  logic BGOOD, AGOOD, CLKSQ, CLK, READY;
  real swing_v, idd_ua;

  xo16m_model #(
`include "xo16m_parameters.svh"
  ) model (
      .EN     (EN),
      .BGOOD  (BGOOD),
      .AGOOD  (AGOOD),
      .CLKSQ  (CLKSQ),
      .CLK    (CLK),
      .READY  (READY),
      .swing_v(swing_v),
      .idd_ua (idd_ua)
  );

  string trace_name;
  integer trace = 0;
  realtime ready_time = -1.0;

  initial begin
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      $fdisplay(trace, "time_s swing_v idd_ua en bgood agood ready");
    end
    #(ENABLE_S * 1.0e9) EN = 1'b1;
  end

  always @(posedge BGOOD) $display("bgood_us = %.6g", ($realtime - ENABLE_S * 1.0e9) * 1.0e-3);
  always @(posedge AGOOD) $display("agood_us = %.6g", ($realtime - ENABLE_S * 1.0e9) * 1.0e-3);

  always @(posedge READY) begin
    ready_time = $realtime;
    $display("ready_us = %.6g", (ready_time - ENABLE_S * 1.0e9) * 1.0e-3);
    $display("ready_swing_mv = %.6g", 1.0e3 * swing_v);
  end

  // trace, and the end of the run once the swing has settled after READY
  always begin
    #(SAMPLE_S * 1.0e9);
    if (trace != 0)
      $fdisplay(trace, "%.9e %.9e %.6e %0d %0d %0d %0d", $realtime * 1.0e-9, swing_v, idd_ua, EN, BGOOD,
                AGOOD, READY);
    if (ready_time >= 0.0 && $realtime - ready_time >= SETTLE_S * 1.0e9 || $realtime >= LIMIT_S * 1.0e9) begin
      $display("final_swing_mv = %.6g", 1.0e3 * swing_v);
      $display("final_idd_ua = %.6g", idd_ua);
      $display("equilibrium_mv = %.6g", 1.0e3 * model.swing_final_v);
      if (trace != 0) $fclose(trace);
      $finish;
    end
  end

endmodule
