// Testbench that runs the modulator model on a DC level followed by a sine.
`timescale 1ps/1fs

module model_tb;

  localparam int POINTS_PER_CLOCK = 50;  // stimulus updates a clock

  logic clk = 1'b0;
  logic test = 1'b0;
  real  vin = 0.0;
  real  vtst = 0.0;
  logic up, dn;

  real dc, amplitude, frequency, phase, t0;
  int  clocks;
  string codes_path, trace_path;
  int  codes_file, trace_file;
  real half_period;                      // ps
  real rising;                           // ps

  ctdsm_model dut (.clk(clk), .test(test), .vin(vin), .vtst(vtst), .up(up), .dn(dn));

  function automatic real read_real(input string name, input real fallback);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    rest = "";
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic real stimulus(input real seconds);
    if (seconds < t0) return dc;
    return amplitude * $sin(2.0 * 3.141592653589793 * frequency * (seconds - t0) + phase);
  endfunction

  // SETTINGS
  initial begin
    dc = read_real("dc", 0.0);
    amplitude = read_real("amplitude", 0.0);
    frequency = read_real("frequency", 0.0);
    phase = read_real("phase", 0.0);
    t0 = read_real("t0", 0.0);
    clocks = 16384;
    void'($value$plusargs("clocks=%d", clocks));
    if (clocks < 1) $fatal(1, "model_tb: +clocks=%0d is below 1", clocks);
    codes_path = "codes.txt";
    void'($value$plusargs("codes=%s", codes_path));
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
    end
  end

  // CLOCK
  // The first rising edge is at ts/2, and both phases last exactly ts/2.
  initial begin
    wait (dut.ready);
    if (dut.comp_delay >= dut.ts / 2)
      $fatal(1, "model_tb: comp_delay %g s is not below ts/2, so the codes cannot be read at the falling edge", dut.comp_delay);
    half_period = dut.ts * 0.5e12;
    repeat (clocks) begin
      #(half_period) clk = 1'b1;
      rising = $realtime;
      #(half_period) clk = 1'b0;
      $fdisplay(codes_file, "%.12e %0d %0d", rising * 1.0e-12, up, dn);
    end
    $fclose(codes_file);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  end

  // STIMULUS
  // Each update holds the value at the middle of its interval, and the updates
  // fall between the model's steps.
  initial begin
    real interval;
    wait (dut.ready);
    vin = stimulus(0.0);
    if (amplitude != 0.0) begin
      interval = dut.ts * 1.0e12 / POINTS_PER_CLOCK;
      #(interval / 2);
      forever begin
        vin = stimulus(($realtime + interval / 2) * 1.0e-12);
        #(interval);
      end
    end else if (t0 > 0.0) begin
      #(t0 * 1.0e12);
      vin = stimulus(t0);
    end
  end

  // TRACE OF EVERY STEP
  always @(dut.stepped)
    if (trace_file != 0)
      $fdisplay(trace_file, "%.12e %.12e %.9e %.9e %.12e %.9e", $realtime * 1.0e-12, dut.step_held,
                dut.noise_sample, dut.dac_average, dut.dac_area, dut.vq);

endmodule
