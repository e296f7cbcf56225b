// Self-checking testbench of the test-mode logic behind the modulator model.
`timescale 1ps / 1fs

module logic_tb;

  localparam realtime PERIOD = 15625.0;
  localparam real FULL_SCALE = 0.6;      // differential peak (V)
  localparam int SUM_CLOCKS = 1024;

  localparam int FIRST_SUMMED = 65;
  localparam int LAST_SUMMED = FIRST_SUMMED + SUM_CLOCKS - 1;
  localparam int FRAME_LATEST = 8;       // clocks after the last summed edge
  localparam int FRAME_TIMEOUT = 1300;   // clocks after test rises
  localparam int HOLD_CLOCKS = 40;       // test stays high after the frame

  // The model is clocked a quarter period ahead of the clk pin, so that its
  // decision is known at the pin's edge whatever its comparator delay, and each
  // code can then reach the logic from 0.05 ns after that edge. The logic's
  // registers see clk through a tree.
  localparam realtime LEAD = PERIOD / 4;
  localparam realtime TREE = 500.0;

  logic model_clk = 1'b0;
  logic clk = 1'b0;          // pin
  logic logic_clk = 1'b0;    // at the logic's registers
  logic rst_n = 1'b0;
  logic test = 1'b0;
  real vin = 0.0;
  real vtst = 0.0;

  logic model_up, model_dn;
  logic up = 1'b0, dn = 1'b0;
  logic sdo, frame;

  int failures = 0;
  int delay_seed = 11;

  ctdsm_model model (.clk(model_clk), .test, .vin, .vtst, .up(model_up), .dn(model_dn));

  testmode dut (.clk(logic_clk), .rst_n, .test, .up, .dn, .sdo, .frame);

  task automatic fail(input string message);
    failures++;
    $display("failed at %0t ps: %s", $realtime, message);
  endtask

  // CLOCKS
  initial forever #(PERIOD / 2) model_clk = ~model_clk;
  always @(model_clk) clk <= #(LEAD) model_clk;
  always @(clk) logic_clk <= #(TREE) clk;

  // The model must have settled its outputs by the pin's edge.
  realtime model_edge = 0.0;

  always @(posedge model_clk) model_edge = $realtime;
  always @(model_up or model_dn)
    if ($realtime - model_edge >= LEAD) fail("model output changes after the clk pin's edge");

  // CODE PATH
  // At each edge of the pin the code that it decides is taken from the model, or
  // from the pattern, and reaches the logic after a new delay for each line, from
  // 0.05 to 3 ns. The pattern is +1 up to the middle of the window and -1 from
  // there on, so that a window one clock early or late is off by two.
  int edge_count = 0;
  bit use_pattern = 1'b0;
  int pattern_middle = 0;
  logic decided_up, decided_dn;
  int up_delay, dn_delay;

  // Edge 0 is the rising edge after which the second test flop reads high. With
  // test raised between edges, that is the second rising edge after it. The
  // codes decided at edges 65 to 1088 are summed.
  int window_first = -1;
  int window_last = -1;
  int expected = 0;
  int decisions = 0;

  always @(posedge clk) begin
    edge_count++;
    if (use_pattern) begin
      decided_up = edge_count < pattern_middle;
      decided_dn = edge_count >= pattern_middle;
    end else begin
      decided_up = model_up;
      decided_dn = model_dn;
    end

    up_delay = $dist_uniform(delay_seed, 50, 3000);
    dn_delay = $dist_uniform(delay_seed, 50, 3000);
    up <= #(up_delay) decided_up;
    dn <= #(dn_delay) decided_dn;

    // BENCH COUNT
    if (edge_count >= window_first && edge_count <= window_last) begin
      decisions++;
      if ($isunknown({decided_up, decided_dn})) fail("unknown code in the window");
      else expected += int'(decided_up && !decided_dn) - int'(decided_dn && !decided_up);
    end
  end

  // OUTPUT MONITOR
  bit checking = 1'b0;
  bit in_frame = 1'b0;
  int frames_seen = 0;
  int frame_start = 0;
  string bits;

  always @(negedge clk)
    if (checking) begin
      if ($isunknown(frame)) fail("frame unknown");
      else if (frame) begin
        if (!in_frame) begin
          in_frame = 1'b1;
          frame_start = edge_count;
          bits = "";
        end
        bits = {bits, sdo === 1'b1 ? "1" : sdo === 1'b0 ? "0" : "x"};
      end else begin
        if (sdo !== 1'b0) fail("sdo not low outside the frame");
        if (in_frame) begin
          in_frame = 1'b0;
          frames_seen++;
        end
      end
    end

  // FRAME SEQUENCE
  task automatic run_frame(input string name, input real level, input bit pattern);
    int seen;
    int nominal;

    vtst = level * FULL_SCALE;
    use_pattern = pattern;
    seen = frames_seen;
    nominal = $rtoi(level * SUM_CLOCKS);

    @(negedge clk);
    #(PERIOD / 4);
    test = 1'b1;
    window_first = edge_count + 2 + FIRST_SUMMED;
    window_last = edge_count + 2 + LAST_SUMMED;
    pattern_middle = window_first + SUM_CLOCKS / 2;
    expected = 0;
    decisions = 0;

    for (int clock = 0; clock < FRAME_TIMEOUT && frames_seen == seen; clock++) @(posedge clk);

    if (frames_seen == seen) begin
      fail({name, ": no frame"});
      $display("frame %s %0d %0d %0d none", name, nominal, expected, decisions);
    end else begin
      // frame is registered after the adding edge of the last summed code
      if (frame_start < window_last + 1 || frame_start > window_last + FRAME_LATEST)
        fail($sformatf("%s: frame starts %0d clocks after the last summed edge", name, frame_start - window_last));
      $display("frame %s %0d %0d %0d %s", name, nominal, expected, decisions, bits);
    end

    repeat (HOLD_CLOCKS) @(posedge clk);
    if (frames_seen != seen + 1) fail({name, ": more than one frame while test is high"});
    test = 1'b0;
    repeat (20) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("delay_seed=%d", delay_seed)) delay_seed = 11;

    // RESET
    repeat (4) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(PERIOD / 2) checking = 1'b1;

    run_frame("minus_half", -0.5, 1'b0);
    run_frame("zero", 0.0, 1'b0);
    run_frame("plus_half", 0.5, 1'b0);
    run_frame("window", 0.0, 1'b1);

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
