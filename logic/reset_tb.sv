// Power-up and reset test of the test-mode logic.
`timescale 1ps / 1fs

module reset_tb;

  localparam realtime PERIOD = 15625.0;

  logic clk, rst_n, test, up, dn;   // unknown at power-up
  logic sdo, frame;

  bit checking = 1'b0;
  bit codes_on = 1'b0;
  int unknown_outputs = 0;
  int checked_clocks = 0;
  int frames = 0;
  int seed = 7;

  testmode dut (.*);

  // CLOCK
  initial begin
    #(2 * PERIOD) clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // CODES
  // The comparators' outputs stay unknown until some clocks after the reset.
  always @(posedge clk)
    if (codes_on) begin
      up <= #(1000) ($random(seed) % 3) == 1;
      dn <= #(1000) ($random(seed) % 3) == 2;
    end

  // OUTPUT CHECK
  always @(negedge clk)
    if (checking) begin
      checked_clocks++;
      if ($isunknown(sdo)) unknown_outputs++;
      if ($isunknown(frame)) unknown_outputs++;
    end

  always @(posedge frame) frames++;

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // SEQUENCE
  initial begin
    #(PERIOD);
    rst_n = 1'b0;
    test = 1'b0;
    clocks(4);

    // release between edges, then wait for the synchronised release
    #(PERIOD / 4) rst_n = 1'b1;
    clocks(2);
    #(PERIOD / 2) checking = 1'b1;

    clocks(10);
    codes_on = 1'b1;
    clocks(10);

    // one whole frame
    test = 1'b1;
    clocks(1150);
    test = 1'b0;
    clocks(20);

    // reset in the middle of the sum, with test high
    test = 1'b1;
    clocks(600);
    #(PERIOD / 3) rst_n = 1'b0;
    clocks(3);
    #(PERIOD / 5) rst_n = 1'b1;
    clocks(20);
    test = 1'b0;
    clocks(20);

    // a whole frame after it
    test = 1'b1;
    clocks(1150);
    test = 1'b0;
    clocks(20);

    $display("checked_clocks = %0d", checked_clocks);
    $display("frames = %0d", frames);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
