`timescale 1ns / 1ps

module clkready_tb;

  localparam int COUNT = 1024;

  // two edges of the reset synchroniser, then two of the AGOOD synchroniser ahead of the count
  localparam int RESET_EDGES = 2;
  localparam int GOOD_EDGES = 2;

  localparam realtime READY_TIMEOUT = 20.0e6;
  localparam realtime RUN_TIMEOUT = 100.0e6;

  logic enable = 1'b0;
  logic model_bgood, model_agood, model_clksq, model_clk, model_ready;
  real swing_v, idd_ua;

  xo16m_model model (
      .EN     (enable),
      .BGOOD  (model_bgood),
      .AGOOD  (model_agood),
      .CLKSQ  (model_clksq),
      .CLK    (model_clk),
      .READY  (model_ready),
      .swing_v(swing_v),
      .idd_ua (idd_ua)
  );

  // bench-side overrides
  logic bgood_low = 1'b0;
  logic agood_low = 1'b0;
  logic runt = 1'b0;
  logic notch = 1'b0;
  logic stopped = 1'b0;
  logic stop_level = 1'b0;

  // BGOOD is low from time zero, which Icarus does not see as a negedge, so a 1 ps high pulse
  // gives the reset its event as the level-sensitive clear does in silicon
  logic power_on = 1'b1;
  initial #0.001 power_on = 1'b0;

  wire bgood = power_on | (model_bgood & !bgood_low);
  wire agood = model_agood & !agood_low;
  wire clksq = stopped ? stop_level : (model_clksq | runt) & !notch;

  logic clk, ready;

  clkready dut (
      .clk_sq   (clksq),
      .bias_good(bgood),
      .amp_good (agood),
      .clk_out  (clk),
      .ready    (ready)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("%10.3f us  %s", $realtime * 1.0e-3, message);
  endtask

  // reference count: CLKSQ rising edges with AGOOD high once the reset is released
  int released = 0;
  int qualified = 0;
  bit late = 1'b0;

  always @(posedge clksq or negedge bgood) begin
    if (bgood !== 1'b1) released <= 0;
    else if (released < RESET_EDGES) released <= released + 1;
  end

  always @(posedge clksq or negedge agood or negedge bgood) begin
    if (agood !== 1'b1 || bgood !== 1'b1) qualified = 0;
    else if (released == RESET_EDGES) qualified++;
    if (qualified == 0) late = 1'b0;
  end

  always @(posedge ready) begin
    if (bgood !== 1'b1) fail("READY rose with BGOOD low");
    if (qualified != COUNT + GOOD_EDGES)
      fail($sformatf("READY rose after %0d CLKSQ edges with AGOOD high, not %0d", qualified,
                     COUNT + GOOD_EDGES));
  end

  always @(negedge ready) begin
    if (bgood === 1'b1) fail("READY fell with BGOOD high");
  end

  // BGOOD low clears READY and CLK at once
  realtime bgood_fall = -1.0;
  bit reset_seen = 1'b0;

  always @(negedge bgood) begin
    bgood_fall = $realtime;
    #0.001;
    if (ready !== 1'b0 || clk !== 1'b0) fail("READY or CLK still high after BGOOD fell");
    reset_seen = 1'b1;
  end

  // glitch: a CLK edge that is not an edge of CLKSQ gives a pulse shorter than its half period
  realtime clksq_rise = -1.0, clksq_fall = -1.0;
  realtime clk_rise, clk_fall;

  always @(posedge clksq) clksq_rise = $realtime;
  always @(negedge clksq) clksq_fall = $realtime;

  always @(posedge clk) begin
    clk_rise = $realtime;
    #0.001;
    if (clksq_rise != clk_rise) fail("glitch: CLK rose inside a CLKSQ high phase");
    if (ready !== 1'b1) fail("CLK high with READY low");
  end

  always @(negedge clk) begin
    clk_fall = $realtime;
    #0.001;
    if (clksq_fall != clk_fall && bgood_fall != clk_fall)
      fail("glitch: CLK fell inside a CLKSQ high phase");
  end

  // the gate opens in the low phase after READY, and then passes every CLKSQ pulse
  bit gate_open = 1'b0;

  always @(negedge clksq) begin
    #0.001;
    gate_open = ready === 1'b1 && bgood === 1'b1;
    if (reset_seen && ($isunknown(clk) || $isunknown(ready))) fail("CLK or READY unknown");
  end

  always @(posedge clksq) begin
    #0.001;
    if (reset_seen && ($isunknown(clk) || $isunknown(ready))) fail("CLK or READY unknown");
    if (gate_open && bgood === 1'b1 && clk !== 1'b1) fail("CLK missed a CLKSQ pulse");
    if (!gate_open && clk === 1'b1)
      fail("glitch: CLK passed a CLKSQ pulse that began before the gate opened");
    if (bgood === 1'b1 && ready !== 1'b1 && qualified > COUNT + GOOD_EDGES && !late) begin
      fail($sformatf("READY still low after %0d qualified CLKSQ edges", qualified));
      late = 1'b1;
    end
  end

  // stimulus helpers, which return just after a CLKSQ edge so that no override lands on one
  task automatic wait_ready(input string stage);
    realtime deadline;
    deadline = $realtime + READY_TIMEOUT;
    while (ready !== 1'b1 && $realtime < deadline) #100;
    if (ready !== 1'b1) fail({"no READY after ", stage});
    else $display("%10.3f us  READY after %s", $realtime * 1.0e-3, stage);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge model_clksq);
    #5;
  endtask

  task automatic wait_count(input int edges);
    realtime deadline;
    deadline = $realtime + READY_TIMEOUT;
    while (qualified < edges && $realtime < deadline) @(posedge clksq or posedge model_clksq);
    #5;
  endtask

  task automatic reset_pulse(input realtime width);
    @(negedge model_clksq);
    #5 bgood_low = 1'b1;
    #(width) bgood_low = 1'b0;
  endtask

  task automatic runts(input int pulses);
    repeat (pulses) begin
      @(negedge model_clksq);
      #10 runt = 1'b1;
      #2 runt = 1'b0;
      @(posedge model_clksq);
      #10 notch = 1'b1;
      #2 notch = 1'b0;
    end
  endtask

  task automatic stop_clock(input logic level, input realtime duration);
    if (level) @(posedge model_clksq);
    else @(negedge model_clksq);
    #5 stop_level = level;
    stopped = 1'b1;
    #(duration) stopped = 1'b0;
  endtask

  // Power-up with every flop and the gate's latch set, as silicon may wake, on a second qualifier
  // with a clock of its own that runs while BGOOD is still low. BGOOD's low level must clear
  // READY, the count and the gate before any CLK edge, and the count must then start afresh.
  localparam realtime POWERUP_HALF = 31.25;
  localparam realtime POWERUP_BGOOD = 5000.0;

  logic powerup_clksq = 1'b0;
  logic powerup_bgood = 1'b1;
  logic powerup_clk, powerup_ready;
  bit powerup_running = 1'b1;
  int powerup_edges = 0;
  int powerup_clk_edges = 0;

  clkready powerup (
      .clk_sq   (powerup_clksq),
      .bias_good(powerup_bgood),
      .amp_good (1'b1),
      .clk_out  (powerup_clk),
      .ready    (powerup_ready)
  );

  initial begin
    force powerup.reset_meta = 1'b1;
    force powerup.reset_n = 1'b1;
    force powerup.good_meta = 1'b1;
    force powerup.good_sync = 1'b1;
    force powerup.cycles = COUNT - 1;
    force powerup.ready = 1'b1;
    force powerup.gate_enable = 1'b1;
    #0.0005;
    release powerup.reset_meta;
    release powerup.reset_n;
    release powerup.good_meta;
    release powerup.good_sync;
    release powerup.cycles;
    release powerup.ready;
    release powerup.gate_enable;

    // the low level from time zero, given an event as the bench's own BGOOD is
    #0.0005 powerup_bgood = 1'b0;
    #0.001;
    if (powerup_ready !== 1'b0 || powerup_clk !== 1'b0 || powerup.cycles !== '0)
      fail("power-up: BGOOD low left READY, CLK or the count set");
    #(POWERUP_BGOOD) powerup_bgood = 1'b1;
  end

  always #(POWERUP_HALF) if (powerup_running) powerup_clksq = !powerup_clksq;

  always @(posedge powerup_clksq) if (powerup_bgood) powerup_edges++;

  always @(posedge powerup_clk) begin
    powerup_clk_edges++;
    if (powerup_ready !== 1'b1) fail("power-up: CLK rose with READY low");
  end

  always @(posedge powerup_ready) begin
    if (powerup_bgood !== 1'b1) fail("power-up: READY rose with BGOOD low");
    if (powerup_edges != RESET_EDGES + GOOD_EDGES + COUNT)
      fail($sformatf("power-up: READY rose on CLKSQ edge %0d after BGOOD, not %0d", powerup_edges,
                     RESET_EDGES + GOOD_EDGES + COUNT));
    if (powerup_clk_edges != 0) fail("power-up: CLK had an edge before READY");
    repeat (4) @(posedge powerup_clksq);
    #1;
    if (powerup_clk_edges != 4) fail($sformatf("power-up: CLK rose %0d times in the first 4 CLKSQ periods after READY", powerup_clk_edges));
    powerup_running = 1'b0;
  end

  initial begin
    #(POWERUP_BGOOD + 2.0 * POWERUP_HALF * (RESET_EDGES + GOOD_EDGES + COUNT + 20));
    if (powerup_ready !== 1'b1) fail("power-up: no READY after BGOOD rose");
  end

  initial begin
    #2000 enable = 1'b1;
    wait_ready("a normal start");
    wait_cycles(200);

    // BGOOD falling with CLK high, then with CLK low
    @(posedge clk);
    #10 bgood_low = 1'b1;
    #2000 bgood_low = 1'b0;
    wait_ready("BGOOD fell with CLK high");
    wait_cycles(50);
    reset_pulse(2000);
    wait_ready("BGOOD fell with CLK low");

    // AGOOD falling in mid-count
    reset_pulse(1000);
    wait_count(COUNT / 2);
    agood_low = 1'b1;
    wait_cycles(20);
    agood_low = 1'b0;
    wait_ready("AGOOD fell in mid-count");

    // EN toggling, first before BGOOD is up, then in mid-count
    wait_cycles(50);
    enable = 1'b0;
    #500 enable = 1'b1;
    #300 enable = 1'b0;
    #300 enable = 1'b1;
    #300 enable = 1'b0;
    #1000 enable = 1'b1;
    wait_count(300);
    enable = 1'b0;
    #1000 enable = 1'b1;
    wait_ready("EN toggled");

    // CLKSQ runts, during the count and after READY
    reset_pulse(1000);
    wait_count(100);
    runts(5);
    wait_ready("runts in the count");
    runts(5);
    wait_cycles(50);

    // stopped CLKSQ, low and high, during the count and after READY
    reset_pulse(1000);
    wait_count(200);
    stop_clock(1'b0, 5000);
    stop_clock(1'b1, 5000);
    wait_ready("stopped CLKSQ in the count");
    stop_clock(1'b0, 5000);
    stop_clock(1'b1, 5000);
    wait_cycles(100);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(RUN_TIMEOUT);
    fail("the run did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
