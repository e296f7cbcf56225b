// Real-number model of the second-order continuous-time delta-sigma modulator.
`timescale 1ps/1fs

// One row of x <- phi x + gamma u, written out because Icarus runs a loop
// over the states several times slower than the same sum spelled out.
`define STEP_ROW(m, i) \
  x[i] = m[i][0]*x_last[0] + m[i][1]*x_last[1] + m[i][2]*x_last[2] + m[i][3]*x_last[3] \
       + m[i][4]*x_last[4] + m[i][5]*x_last[5] + m[i][6]*x_last[6] + m[i][7]*x_last[7] \
       + m[i][8]*x_last[8] + m[i][9]*x_last[9] + m[i][10]*x_last[10] + m[i][11]*x_last[11] \
       + m[i][12]*x_last[12] + m[i][13]*drive + m[i][14]*dac_average;
`define COPY_STATE \
  x_last[0] = x[0]; x_last[1] = x[1]; x_last[2] = x[2]; x_last[3] = x[3]; x_last[4] = x[4]; x_last[5] = x[5]; \
  x_last[6] = x[6]; x_last[7] = x[7]; x_last[8] = x[8]; x_last[9] = x[9]; x_last[10] = x[10]; x_last[11] = x[11]; \
  x_last[12] = x[12];
`define STEP_ROWS(m) \
  `STEP_ROW(m, 0) `STEP_ROW(m, 1) `STEP_ROW(m, 2) `STEP_ROW(m, 3) `STEP_ROW(m, 4) `STEP_ROW(m, 5) \
  `STEP_ROW(m, 6) `STEP_ROW(m, 7) `STEP_ROW(m, 8) `STEP_ROW(m, 9) `STEP_ROW(m, 10) `STEP_ROW(m, 11) \
  `STEP_ROW(m, 12)

module ctdsm_model (
  input  logic clk,    // 64 MHz, rising edge decides
  input  logic test,   // 1 selects the test path (vtst) in the input mux
  input  real  vin,    // differential source voltage in front of inp/inn
  input  real  vtst,   // differential source voltage in front of tstp/tstn
  output logic up,
  output logic dn
);

  // PARAMETERS
  localparam int NAMES = 36;
  localparam int SECTIONS = 4;          // opamp sections, one pole and at most one zero each
  localparam int STATES = 13;           // vg, vx, four opamp sections, five midpoints, two switched bank parts
  localparam int COLUMNS = STATES + 2;  // and the source and DAC inputs
  string name_list [0:NAMES-1];
  real   given [0:NAMES-1];
  bit    seen [0:NAMES-1];

  real ts, rin, rdac, r1, r2, r3, c3, cg, cgx, cvx, c2;
  real cm_in, cm_dac, cm1, cm2, cm3;    // F, spread along each resistor
  real c3s, r3s, c2s, r2s;              // switched parts of C3 and C2 and their switch resistance
  real a0, noise_v2_hz;
  real pole_hz [0:SECTIONS-1];          // 0 for a section that is not there
  real zero_hz [0:SECTIONS-1];          // 0 for no zero, negative for a right-half-plane zero
  real vth, comp_offset, comp_delay, dac_volts, dac_start, dac_end;

  // RUN SETTINGS
  real rsource;
  int  seed;
  int  noise_on;

  // The network is discretised exactly (matrix exponential) with the source and
  // the DAC held at their means over each step. That is stable at any step for
  // any opamp, a 2 GHz unity-gain frequency with a 5 GHz second pole included,
  // and vq at each rising edge is exact. The step therefore only sets how finely
  // the input, the noise and the DAC edges are sampled. 50 steps a clock
  // (312.5 ps) put the clock edges, Ts/2 and the testbench's stimulus points on
  // the grid, keep the noise flat to beyond 800 MHz and run 16384 clocks in about
  // half a minute, where RK4 would need about 30 ps for that opamp. +steps=N
  // changes it for checks.
  int  steps_per_clock;
  real step;                            // s

  bit  ready;                           // parameters read, network discretised
  event stepped;

  // OPAMP, A(s) = a0 (1 + s/wz1)/(1 + s/wp1) ... (1 + s/wz4)/(1 + s/wp4)
  real wp [0:SECTIONS-1];
  real through [0:SECTIONS-1];          // wp/wz, the share of a section's input that passes at once
  real out_vg;                          // vo per vg that passes every section at once

  // STATE (s: seconds, V: volts)
  // x holds vg, vx, the four opamp sections, the midpoints of Rin, Rdac, R1, R2
  // and R3, and the voltages across the switched parts of C3 and C2.
  real x [0:STATES-1];
  real x_last [0:STATES-1];
  real vg, vx;
  real vo, vq;
  real source_last, source_now;         // V, at the ends of the step
  real noise_sample;                    // V, held over the step
  real dac_average;                     // V, mean DAC voltage over the step
  real dac_area;                        // V*s, every DAC pulse so far
  real step_held;                       // s, the length that phi and gamma were made for
  real step_start;                      // s
  real edge_time, previous_edge;        // s
  int  code, previous_code;
  real last_edge_seen;                  // s

  // DISCRETE SYSTEM: x <- phi x + gamma_source u_source + gamma_dac u_dac
  real network [0:STATES-1][0:COLUMNS-1];      // [A B] of x' = A x + B u
  real nominal [0:STATES-1][0:COLUMNS-1];      // [phi gamma] for one nominal step
  real late [0:STATES-1][0:COLUMNS-1];         // [phi gamma] for a step of another length
  real exponential [0:COLUMNS-1][0:COLUMNS-1];
  real term [0:COLUMNS-1][0:COLUMNS-1];
  real product [0:COLUMNS-1][0:COLUMNS-1];

  // PARAMETER FILE
  function automatic int index_of(input string name);
    for (int i = 0; i < NAMES; i++)
      if (name_list[i] == name) return i;
    return -1;
  endfunction

  // Sets parsed to the value of a text that holds one finite number and nothing else
  real parsed;
  function automatic bit is_number(input string text);
    string rest;
    int count;
    rest = "";
    count = $sscanf(text, "%f%s", parsed, rest);
    return count == 1 && parsed == parsed && parsed < 1.0e300 && parsed > -1.0e300;
  endfunction

  function automatic string without_newline(input string line);
    if (line.len() > 0 && line[line.len() - 1] == 8'h0a) return line.substr(0, line.len() - 2);
    return line;
  endfunction

  function automatic real value_of(input string name);
    return given[index_of(name)];
  endfunction

  task automatic read_parameters(input string path);
    int file, line_number, count, index;
    string line, name, text, extra;

    name_list = '{"ts", "rin", "rdac", "r1", "r2", "r3", "c3", "cg", "cgx", "cvx", "c2",
                  "cm_in", "cm_dac", "cm1", "cm2", "cm3", "c3s", "r3s", "c2s", "r2s", "a0", "p1_hz", "p2_hz", "p3_hz", "p4_hz",
                  "z1_hz", "z2_hz", "z3_hz", "z4_hz", "noise_v2_hz",
                  "vth", "comp_offset", "comp_delay", "dac_volts", "dac_start", "dac_end"};
    for (int i = 0; i < NAMES; i++) seen[i] = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ctdsm_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = ""; text = ""; extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2)
        $fatal(1, "ctdsm_model: %s:%0d: expected 'name value', got '%s'", path, line_number,
               without_newline(line));
      index = index_of(name);
      if (index < 0) $fatal(1, "ctdsm_model: %s:%0d: unknown name %s", path, line_number, name);
      if (seen[index]) $fatal(1, "ctdsm_model: %s:%0d: %s is given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "ctdsm_model: %s:%0d: value '%s' of %s is not a finite number", path, line_number, text, name);
      given[index] = parsed;
      seen[index] = 1;
    end
    $fclose(file);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "ctdsm_model: %s: %s is missing", path, name_list[i]);

    ts = value_of("ts");
    rin = value_of("rin");
    rdac = value_of("rdac");
    r1 = value_of("r1");
    r2 = value_of("r2");
    r3 = value_of("r3");
    c3 = value_of("c3");
    cg = value_of("cg");
    cgx = value_of("cgx");
    cvx = value_of("cvx");
    c2 = value_of("c2");
    cm_in = value_of("cm_in");
    cm_dac = value_of("cm_dac");
    cm1 = value_of("cm1");
    cm2 = value_of("cm2");
    cm3 = value_of("cm3");
    c3s = value_of("c3s");
    r3s = value_of("r3s");
    c2s = value_of("c2s");
    r2s = value_of("r2s");
    a0 = value_of("a0");
    for (int k = 0; k < SECTIONS; k++) begin
      pole_hz[k] = value_of($sformatf("p%0d_hz", k + 1));
      zero_hz[k] = value_of($sformatf("z%0d_hz", k + 1));
    end
    noise_v2_hz = value_of("noise_v2_hz");
    vth = value_of("vth");
    comp_offset = value_of("comp_offset");
    comp_delay = value_of("comp_delay");
    dac_volts = value_of("dac_volts");
    dac_start = value_of("dac_start");
    dac_end = value_of("dac_end");

    // Ranges
    if (!(ts > 0 && rin > 0 && rdac > 0 && r1 > 0 && r2 > 0 && r3 > 0))
      $fatal(1, "ctdsm_model: %s: ts, rin, rdac, r1, r2 and r3 must be positive", path);
    if (!(c3 > 0 && cvx > 0 && cg >= 0 && cvx + cgx > 0 && cg + c3 + cgx > 0))
      $fatal(1, "ctdsm_model: %s: c3, cvx, cvx + cgx and cg + c3 + cgx must be positive and cg not negative", path);
    if (!(cm_in >= 0 && cm_dac >= 0 && cm1 >= 0 && cm2 >= 0 && cm3 >= 0 && r3s > 0 && r2s > 0))
      $fatal(1, "ctdsm_model: %s: the midpoint capacitances must not be negative, r3s and r2s must be positive", path);
    if (!(c3s >= 0 && c3s <= c3 && c2s >= 0 && (c2s <= c2 || c2s == 0) && cvx - c2s + cgx > 0 && cg + c3 - c3s + cgx > 0))
      $fatal(1, "ctdsm_model: %s: c3s and c2s must lie between 0 and c3 and c2", path);
    if (!(a0 > 0 && pole_hz[0] > 0))
      $fatal(1, "ctdsm_model: %s: a0 and p1_hz must be positive", path);
    for (int k = 0; k < SECTIONS; k++)
      if (pole_hz[k] < 0 || (zero_hz[k] != 0 && pole_hz[k] == 0))
        $fatal(1, "ctdsm_model: %s: p%0d_hz must not be negative, and z%0d_hz needs p%0d_hz", path, k + 1, k + 1, k + 1);
    if (!(noise_v2_hz >= 0 && vth >= 0 && comp_delay >= 0))
      $fatal(1, "ctdsm_model: %s: noise_v2_hz, vth and comp_delay must not be negative", path);
    if (!(dac_start >= 0 && dac_end > dac_start && dac_end <= 2 * ts))
      $fatal(1, "ctdsm_model: %s: the DAC pulse must satisfy 0 <= dac_start < dac_end <= 2 ts", path);
  endtask

  task automatic read_settings();
    string text;
    rsource = 100.0;
    seed = 1;
    noise_on = 1;
    steps_per_clock = 50;
    if ($value$plusargs("rsource=%s", text)) begin
      if (!is_number(text) || parsed < 0) $fatal(1, "ctdsm_model: +rsource=%s is not a resistance", text);
      rsource = parsed;
    end
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise_on));
    void'($value$plusargs("steps=%d", steps_per_clock));
    if (steps_per_clock < 2) $fatal(1, "ctdsm_model: +steps=%0d is below 2", steps_per_clock);
  endtask

  // NETWORK EQUATIONS
  // A resistor is an RC line of capacitance cm, modelled by two halves with 2/3
  // of cm at their joint and 1/6 at each end (Simpson's rule). That split gives
  // the line's own delay, RC/6, from one end to the other. With all of cm at the
  // joint the delay would be RC/4 for a fit that matches the end admittance,
  // which puts the DAC's current into vg a nanosecond late. The end at the input
  // pin sits behind the source and is left out. A joint without capacitance is
  // no node: it takes the conductance-weighted mean of its ends, and its state
  // stays at zero.
  real mid_in, mid_dac, mid1, mid2, mid3;
  real cg_node, cvx_node;
  function automatic real midpoint(input real node, end_a, end_b, g_a, g_b, capacitance);
    return (capacitance > 0) ? node : (end_a * g_a + end_b * g_b) / (g_a + g_b);
  endfunction

  function automatic real midpoint_slope(input real node, end_a, end_b, g_a, g_b, capacitance);
    return (capacitance > 0) ? ((end_a - node) * g_a + (end_b - node) * g_b) / capacitance : 0.0;
  endfunction

  // Slope of probe, with the source and DAC at the given values, into rate
  real probe [0:STATES-1];
  real rate [0:STATES-1];
  task automatic slope(input real source, dac);
    real vg_, vx_, vo_, partial;
    real g_in, g_half_in, g_half_dac, g_half1, g_half2, g_half3;
    real m_in, m_dac, m1, m2, m3, i3_switched, i2_switched;
    real current_g, current_x, a11, a12, a21, a22, b1, b2, determinant;

    vg_ = probe[0];
    vx_ = probe[1];

    // Opamp, vo = -A(s) vg, one section after another. Each section's output is
    // through*input + (1 - through)*state, and partial is the part of vo' that
    // does not come from vg'.
    vo_ = -a0 * vg_;
    partial = 0.0;
    for (int k = 0; k < SECTIONS; k++) begin
      rate[2 + k] = (wp[k] > 0) ? wp[k] * (vo_ - probe[2 + k]) : 0.0;
      if (wp[k] > 0) begin
        vo_ = through[k] * vo_ + (1.0 - through[k]) * probe[2 + k];
        partial = through[k] * partial + (1.0 - through[k]) * rate[2 + k];
      end
    end

    // Resistor midpoints
    g_in = 1.0 / (rsource + rin / 2.0);
    g_half_in = 2.0 / rin;
    g_half_dac = 2.0 / rdac;
    g_half1 = 2.0 / r1;
    g_half2 = 2.0 / r2;
    g_half3 = 2.0 / r3;
    m_in = midpoint(probe[6], source, vg_, g_in, g_half_in, mid_in);
    m_dac = midpoint(probe[7], dac, vg_, g_half_dac, g_half_dac, mid_dac);
    m1 = midpoint(probe[8], vg_, vx_, g_half1, g_half1, mid1);
    m2 = midpoint(probe[9], vx_, vo_, g_half2, g_half2, mid2);
    m3 = midpoint(probe[10], vx_, 0.0, g_half3, g_half3, mid3);
    rate[6] = midpoint_slope(m_in, source, vg_, g_in, g_half_in, mid_in);
    rate[7] = midpoint_slope(m_dac, dac, vg_, g_half_dac, g_half_dac, mid_dac);
    rate[8] = midpoint_slope(m1, vg_, vx_, g_half1, g_half1, mid1);
    rate[9] = midpoint_slope(m2, vx_, vo_, g_half2, g_half2, mid2);
    rate[10] = midpoint_slope(m3, vx_, 0.0, g_half3, g_half3, mid3);

    // Switched bank parts, C3s from vg to vo and C2s from vx to -vo, each behind its switch
    i3_switched = (c3s > 0) ? (vg_ - vo_ - probe[11]) / r3s : 0.0;
    i2_switched = (c2s > 0) ? (vx_ + vo_ - probe[12]) / r2s : 0.0;
    rate[11] = (c3s > 0) ? i3_switched / c3s : 0.0;
    rate[12] = (c2s > 0) ? i2_switched / c2s : 0.0;

    // Nodes vg and vx, with vo' = partial + out_vg vg' and the fixed C2 to the opposite output (-vo)
    //   cg_node vg' + (c3 - c3s) (vg' - vo') + cgx (vg' - vx') = current_g
    //   (cvx_node - c2s) vx' + (c2 - c2s) vo' + cgx (vx' - vg') = current_x
    current_g = (m_in - vg_) * g_half_in + (m_dac - vg_) * g_half_dac + (m1 - vg_) * g_half1 - i3_switched;
    current_x = (m1 - vx_) * g_half1 + (m2 - vx_) * g_half2 + (m3 - vx_) * g_half3 - i2_switched;
    a11 = cg_node + (c3 - c3s) + cgx - (c3 - c3s) * out_vg;
    a12 = -cgx;
    a21 = (c2 - c2s) * out_vg - cgx;
    a22 = cvx_node - c2s + cgx;
    b1 = current_g + (c3 - c3s) * partial;
    b2 = current_x - (c2 - c2s) * partial;
    determinant = a11 * a22 - a12 * a21;
    rate[0] = (b1 * a22 - a12 * b2) / determinant;
    rate[1] = (a11 * b2 - a21 * b1) / determinant;
  endtask

  task automatic build_network();
    // Line capacitance at the joints and at vg and vx
    mid_in = 2.0 / 3.0 * cm_in;
    mid_dac = 2.0 / 3.0 * cm_dac;
    mid1 = 2.0 / 3.0 * cm1;
    mid2 = 2.0 / 3.0 * cm2;
    mid3 = 2.0 / 3.0 * cm3;
    cg_node = cg + (cm_in + cm_dac + cm1) / 6.0;
    cvx_node = cvx + (cm1 + cm2 + cm3) / 6.0;

    // Opamp sections
    out_vg = -a0;
    for (int k = 0; k < SECTIONS; k++) begin
      wp[k] = 2.0 * 3.141592653589793 * pole_hz[k];
      through[k] = (zero_hz[k] != 0) ? pole_hz[k] / zero_hz[k] : 0.0;
      if (wp[k] > 0) out_vg *= through[k];
    end

    // The equations are linear, so each column of [A B] is the slope for one unit state or input
    for (int j = 0; j < COLUMNS; j++) begin
      for (int i = 0; i < STATES; i++) probe[i] = (i == j) ? 1.0 : 0.0;
      slope((j == STATES) ? 1.0 : 0.0, (j == STATES + 1) ? 1.0 : 0.0);
      for (int i = 0; i < STATES; i++) network[i][j] = rate[i];
    end
  endtask

  // exp([A B; 0 0] length) = [phi gamma; 0 I], by scaling and squaring a Taylor series
  task automatic discretise(input real length);
    real norm, row, scale, sum;
    int squarings;

    norm = 0.0;
    for (int i = 0; i < STATES; i++) begin
      row = 0.0;
      for (int j = 0; j < COLUMNS; j++) row += (network[i][j] < 0 ? -network[i][j] : network[i][j]);
      if (row > norm) norm = row;
    end
    norm *= length;
    squarings = 0;
    while (norm > 0.5) begin
      norm /= 2.0;
      squarings++;
    end
    scale = length / (2.0 ** squarings);

    for (int i = 0; i < COLUMNS; i++)
      for (int j = 0; j < COLUMNS; j++) begin
        exponential[i][j] = (i == j) ? 1.0 : 0.0;
        term[i][j] = exponential[i][j];
      end
    for (int k = 1; k <= 18; k++) begin
      for (int i = 0; i < COLUMNS; i++)
        for (int j = 0; j < COLUMNS; j++) begin
          sum = 0.0;
          for (int m = 0; m < STATES; m++) sum += term[i][m] * network[m][j];
          product[i][j] = sum * scale / k;
        end
      for (int i = 0; i < COLUMNS; i++)
        for (int j = 0; j < COLUMNS; j++) begin
          term[i][j] = product[i][j];
          exponential[i][j] += term[i][j];
        end
    end
    repeat (squarings) begin
      for (int i = 0; i < COLUMNS; i++)
        for (int j = 0; j < COLUMNS; j++) begin
          sum = 0.0;
          for (int m = 0; m < COLUMNS; m++) sum += exponential[i][m] * exponential[m][j];
          product[i][j] = sum;
        end
      for (int i = 0; i < COLUMNS; i++)
        for (int j = 0; j < COLUMNS; j++) exponential[i][j] = product[i][j];
    end
  endtask

  // INPUT MUX AND DAC
  function real source_voltage();
    return (test === 1'b1) ? vtst : vin;
  endfunction

  function real overlap(input real from, to, pulse_from, pulse_to);
    real low, high;
    low = (from > pulse_from) ? from : pulse_from;
    high = (to < pulse_to) ? to : pulse_to;
    return (high > low) ? high - low : 0.0;
  endfunction

  // Volt-seconds of the DAC between two times, from the pulses of the last two decisions
  function real dac_integral(input real from, to);
    dac_integral = 0.0;
    if (code != 0 && to > edge_time + dac_start && from < edge_time + dac_end)
      dac_integral -= dac_volts * code * overlap(from, to, edge_time + dac_start, edge_time + dac_end);
    if (previous_code != 0 && from < previous_edge + dac_end)
      dac_integral -= dac_volts * previous_code * overlap(from, to, previous_edge + dac_start, previous_edge + dac_end);
  endfunction

  // vo from vg and the opamp states after a step
  function real opamp_output(input real vg_now);
    opamp_output = -a0 * vg_now;
    for (int k = 0; k < SECTIONS; k++)
      if (wp[k] > 0) opamp_output = through[k] * opamp_output + (1.0 - through[k]) * x[2 + k];
  endfunction

  // ONE STEP
  // The source and the DAC are taken as their means over the step, so the pulse
  // area is exact whatever the step.
  task take_step(input bit use_late, input real held);
    real now, drive;
    now = $realtime * 1.0e-12;
    step_held = held;
    source_now = source_voltage();
    // $dist_normal returns an integer, so it is drawn with a standard deviation of 1e6 and scaled
    noise_sample = (noise_on != 0 && noise_v2_hz > 0)
                   ? $sqrt(noise_v2_hz / (2.0 * held)) * $dist_normal(seed, 0, 1000000) * 1.0e-6
                   : 0.0;
    dac_average = dac_integral(step_start, now) / held;
    dac_area += dac_average * held;

    drive = 0.5 * (source_last + source_now) + noise_sample;
    `COPY_STATE
    if (use_late) begin
      `STEP_ROWS(late)
    end else begin
      `STEP_ROWS(nominal)
    end
    vg = x[0];
    vx = x[1];
    vo = opamp_output(vg);
    vq = -vo;
    // An unstable opamp or network grows without bound. It must end the run,
    // because a NaN compares false and would read as a stream of zero codes.
    if (!(vq > -1.0e3 && vq < 1.0e3))
      $fatal(1, "ctdsm_model: vq = %g V at %0.3f ns; the network or the opamp is unstable", vq, now * 1.0e9);

    source_last = source_now;
    step_start = now;
    -> stepped;
  endtask

  // QUANTIZER
  task automatic decide();
    bit up_next, dn_next;
    up_next = (vq + comp_offset > vth);
    dn_next = (vq + comp_offset < -vth);
    previous_code = code;
    previous_edge = edge_time;
    code = (up_next && !dn_next) ? 1 : ((dn_next && !up_next) ? -1 : 0);
    edge_time = $realtime * 1.0e-12;
    up <= #(comp_delay * 1.0e12) up_next;
    dn <= #(comp_delay * 1.0e12) dn_next;
  endtask

  always @(posedge clk) last_edge_seen = $realtime * 1.0e-12;

  // RUN
  initial begin : run
    string path;
    real delta;

    up = 1'b0;
    dn = 1'b0;
    ready = 0;
    for (int i = 0; i < STATES; i++) x[i] = 0.0;
    vg = 0.0; vx = 0.0; vo = 0.0; vq = 0.0;
    code = 0; previous_code = 0;
    edge_time = -1.0; previous_edge = -1.0; last_edge_seen = -1.0;
    dac_area = 0.0; noise_sample = 0.0; dac_average = 0.0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "ctdsm_model: no +params=FILE given");
    read_parameters(path);
    read_settings();
    step = ts / steps_per_clock;
    build_network();
    discretise(step);
    for (int i = 0; i < STATES; i++)
      for (int j = 0; j < COLUMNS; j++) nominal[i][j] = exponential[i][j];
    ready = 1;

    // The grid restarts at every rising edge, so each edge is a step boundary
    @(posedge clk);
    forever begin
      decide();
      step_start = edge_time;
      source_last = source_voltage();
      for (int k = 1; k < steps_per_clock; k++) begin
        #(edge_time * 1.0e12 + k * step * 1.0e12 - $realtime);
        take_step(0, step);
      end
      if (last_edge_seen > edge_time)
        $fatal(1, "ctdsm_model: rising edge at %0.3f ns came sooner than ts = %g s after the one at %0.3f ns",
               last_edge_seen * 1.0e9, ts, edge_time * 1.0e9);

      // A late edge is reached with one step of its own length, discretised on the spot
      @(posedge clk);
      delta = $realtime * 1.0e-12 - step_start;
      if (delta > step * (1.0 - 1.0e-4) && delta < step * (1.0 + 1.0e-4)) begin
        take_step(0, step);
      end else begin
        discretise(delta);
        for (int i = 0; i < STATES; i++)
          for (int j = 0; j < COLUMNS; j++) late[i][j] = exponential[i][j];
        take_step(1, delta);
      end
    end
  end

endmodule
