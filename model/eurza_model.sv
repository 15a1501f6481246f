// Eurza real-number model

`timescale 1ns/1ps

module eurza_model (
  input  logic        CLK, RST_N,
  input  logic [1:0]  MODE,
  input  logic [3:0]  TRIM,
  input  real         VIN,          // differential input, volts, common mode VCM
  output logic [13:0] CODE,
  output logic        OVER,
  output logic [4:0]  COARSE,
  output logic [10:0] FINE,
  output logic        DONE, BIT, BIT_VALID
);

  localparam int P = 0;
  localparam int N = 1;
  localparam int SEGMENTS = 8;
  localparam int INPUT_SEGMENTS = 6;
  localparam int BANDS = 3;
  localparam real STROBE_PERIOD_S = 125e-9;

  // Controller
  logic       d;
  logic       sample, join_chain, loop, short_input;
  logic [7:0] level_lo, level_hi;
  logic [3:0] trim_q;

  eurza_controller controller (
    .CLK(CLK), .RST_N(RST_N), .D(d), .MODE(MODE), .TRIM(TRIM),
    .SAMPLE(sample), .JOIN(join_chain), .LOOP(loop), .SHORT(short_input),
    .LO(level_lo), .HI(level_hi), .TRIM_Q(trim_q),
    .CODE(CODE), .OVER(OVER), .COARSE(COARSE), .FINE(FINE),
    .DONE(DONE), .BIT(BIT), .BIT_VALID(BIT_VALID)
  );

  // Parameters
  real vrefp, vrefn, vcm, temperature_c;
  real c1[2][SEGMENTS];
  real c1_par[2], c2[2], c2_par[2], c3f[2], c3g[2], c3_par[2], cr2[2], cr3[2];
  real offset_v, trim_step_v;
  real noise_reset_v, noise_reset2_v, noise_cr2_v, noise_cr3_v, noise_chain_v;
  real noise_comparator_frame_v, noise_comparator_v;
  real noise_comparator_band_v[BANDS];
  longint unsigned random_state;

  // Comparator noise held for a frame and carried from strobe to strobe
  real band_correlation[BANDS];
  real comparator_frame, comparator_band[BANDS];
  bit  frame_start;

  // Charge state, one network a side
  real v_node1[2], v_node2[2], v_node3[2], v_cr2[2], v_cr3[2];
  real v_plate[2][SEGMENTS];
  logic [7:0] plate_bits;
  real vin_held;
  bit  sampling, joined, p2_closed;

  // Visible to the testbench: the last SAR decision of the frame
  logic last_sar_decision;

  function automatic void fail(input string message);
    $display("eurza_model: %s", message);
    $fatal(1, "eurza_model: %s", message);
  endfunction

  // Icarus compares strings in a case statement wrongly, so names go through if chains
  function automatic bit assign_param(input string name, input real value);
    int s, last;
    string base;
    last = name.len() - 1;
    if (name == "temperature_c") temperature_c = value;
    else if (name == "vrefp") vrefp = value;
    else if (name == "vrefn") vrefn = value;
    else if (name == "vcm") vcm = value;
    else if (name == "seed") random_state = longint'(value) * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
    else if (name == "offset_v") offset_v = value;
    else if (name == "trim_step_v") trim_step_v = value;
    else if (name == "noise_reset_v") noise_reset_v = value;
    else if (name == "noise_cr2_v") noise_cr2_v = value;
    else if (name == "noise_cr3_v") noise_cr3_v = value;
    else if (name == "noise_reset2_v") noise_reset2_v = value;
    else if (name == "noise_chain_v") noise_chain_v = value;
    else if (name == "noise_comparator_frame_v") noise_comparator_frame_v = value;
    else if (name == "noise_comparator_10khz_v") noise_comparator_band_v[0] = value;
    else if (name == "noise_comparator_100khz_v") noise_comparator_band_v[1] = value;
    else if (name == "noise_comparator_1mhz_v") noise_comparator_band_v[2] = value;
    else if (name == "noise_comparator_v") noise_comparator_v = value;
    else begin

      // Per-side names end in _p or _n
      if (last < 2 || name[last - 1] != "_" || (name[last] != "p" && name[last] != "n"))
        return 0;
      s = (name[last] == "p") ? P : N;
      base = name.substr(0, last - 2);
      if (base == "c1_0") c1[s][0] = value;
      else if (base == "c1_1") c1[s][1] = value;
      else if (base == "c1_2") c1[s][2] = value;
      else if (base == "c1_3") c1[s][3] = value;
      else if (base == "c1_4") c1[s][4] = value;
      else if (base == "c1_5") c1[s][5] = value;
      else if (base == "c1_6") c1[s][6] = value;
      else if (base == "c1_7") c1[s][7] = value;
      else if (base == "c1_par") c1_par[s] = value;
      else if (base == "c2") c2[s] = value;
      else if (base == "c2_par") c2_par[s] = value;
      else if (base == "c3f") c3f[s] = value;
      else if (base == "c3g") c3g[s] = value;
      else if (base == "c3_par") c3_par[s] = value;
      else if (base == "cr2") cr2[s] = value;
      else if (base == "cr3") cr3[s] = value;
      else return 0;
    end
    return 1;
  endfunction

  localparam int PARAM_COUNT = 17 + 2 * (SEGMENTS + 8);

  function automatic bit is_number(input string text);
    byte character;
    if (text.len() == 0)
      return 0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!((character >= "0" && character <= "9") || character == "." || character == "e" ||
            character == "E" || character == "+" || character == "-"))
        return 0;
    end
    return 1;
  endfunction

  // Read the parameter file
  // $sscanf counts fields differently in Icarus and Verilator, so the line is
  // judged by which of the three words came back.
  task automatic read_params();
    string path, line, name, text, extra;
    string seen[$];
    real value;
    int fd, found, number;
    if (!$value$plusargs("params=%s", path))
      fail("no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      fail({"cannot open ", path});
    found = 0;
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      name = "";
      text = "";
      extra = "";
      void'($sscanf(line, "%s %s %s", name, text, extra));
      if (name == "")
        continue;
      if (text == "" || extra != "" || !is_number(text) || $sscanf(text, "%g", value) != 1)
        fail($sformatf("%s line %0d is not `name value`", path, number));
      foreach (seen[i])
        if (seen[i] == name)
          fail($sformatf("%s line %0d gives %s twice", path, number, name));
      if (!assign_param(name, value))
        fail($sformatf("%s line %0d: unknown name %s", path, number, name));
      seen.push_back(name);
      found++;
    end
    $fclose(fd);
    if (found != PARAM_COUNT)
      fail($sformatf("%s gives %0d of the %0d parameters", path, found, PARAM_COUNT));
    $display("eurza_model: parameters from %s at %0.1f C", path, temperature_c);
  endtask

  // Seeded Gaussian draws
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Every draw is made whatever its size, so a source set to zero leaves
  // every other source's draws where they were.
  function automatic real normal();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // Capacitance sums
  function automatic real c_c1(input int s);
    real total = 0.0;
    for (int j = 0; j < SEGMENTS; j++)
      total += c1[s][j];
    return total;
  endfunction

  function automatic real c_node1_total(input int s);
    return c_c1(s) + c1_par[s];
  endfunction

  // Groups of the SAR: nodes 1 and 3 joined with Cr3, and node 2 with Cr2
  function automatic real c_group_a(input int s);
    return c_node1_total(s) + c3g[s] + c3_par[s] + cr3[s];
  endfunction

  function automatic real c_group_b(input int s);
    return c2[s] + c2_par[s] + cr2[s];
  endfunction

  // Plate voltage of a segment for a selector bit
  function automatic real v_reference(input int s, input logic level_bit);
    return (level_bit ^ (s == N)) ? vrefp : vrefn;
  endfunction

  // Solve nodes 2 and 3 for their charges, with the C3F coupling
  // a2 and a3 are each node's capacitance to ground and fixed plates.
  task automatic solve_node2_node3(input int s, input real a2, input real a3, input real q2, input real q3);
    real c11, c22, det;
    c11 = a2 + c3f[s];
    c22 = a3 + c3f[s];
    det = c11 * c22 - c3f[s] * c3f[s];
    v_node2[s] = (q2 * c22 + q3 * c3f[s]) / det;
    v_node3[s] = (q3 * c11 + q2 * c3f[s]) / det;
  endtask

  function automatic real q_node2(input int s);
    return (c2[s] + c2_par[s]) * v_node2[s] + c3f[s] * (v_node2[s] - v_node3[s]);
  endfunction

  function automatic real q_node3(input int s);
    return (c3g[s] + c3_par[s]) * v_node3[s] + c3f[s] * (v_node3[s] - v_node2[s]);
  endfunction

  // Top-plate sampling, network on VREFP
  task automatic track_input(input int s, input real vin);
    real v_input;
    v_input = short_input ? vcm : (s == P ? vcm + vin / 2.0 : vcm - vin / 2.0);
    v_node1[s] = vrefp;
    v_node2[s] = vrefp;
    v_node3[s] = vrefp;
    v_cr2[s] = vrefp;
    v_cr3[s] = vrefp;
    for (int j = 0; j < SEGMENTS; j++)
      v_plate[s][j] = j < INPUT_SEGMENTS ? v_input : vcm;
  endtask

  // Charge into the two groups of the SAR, coupled by C3F
  task automatic move_joined(input int s, input real qa, input real qb);
    real ca, cb, det, dva, dvb;
    ca = c_group_a(s) + c3f[s];
    cb = c_group_b(s) + c3f[s];
    det = ca * cb - c3f[s] * c3f[s];
    dva = (qa * cb + qb * c3f[s]) / det;
    dvb = (qb * ca + qa * c3f[s]) / det;
    v_node1[s] += dva;
    v_node3[s] += dva;
    v_cr3[s] += dva;
    v_node2[s] += dvb;
    v_cr2[s] += dvb;
  endtask

  // Bottom plates to the selector levels
  task automatic move_plates(input int s, input logic [7:0] bits);
    real q_moved = 0.0;
    real v_new;
    for (int j = 0; j < SEGMENTS; j++) begin
      v_new = v_reference(s, bits[j]);
      q_moved += c1[s][j] * (v_new - v_plate[s][j]);
      v_plate[s][j] = v_new;
    end
    if (joined)
      move_joined(s, q_moved, 0.0);
    else
      v_node1[s] += q_moved / c_node1_total(s);
  endtask

  // High phase: Cr2 shares with node 1, Cr3 with node 2, node 3 floats
  task automatic share_high(input int s);
    real q_group1, q2, q3;
    q_group1 = c_node1_total(s) * v_node1[s] + cr2[s] * v_cr2[s];
    v_node1[s] = q_group1 / (c_node1_total(s) + cr2[s]);
    v_cr2[s] = v_node1[s];
    q2 = q_node2(s) + cr3[s] * v_cr3[s];
    q3 = q_node3(s);
    solve_node2_node3(s, c2[s] + c2_par[s] + cr3[s], c3g[s] + c3_par[s], q2, q3);
    v_cr3[s] = v_node2[s];
  endtask

  // Low phase: Cr2 dumps into node 2, Cr3 into node 3
  task automatic share_low(input int s);
    real q2, q3;
    q2 = q_node2(s) + cr2[s] * v_cr2[s];
    q3 = q_node3(s) + cr3[s] * v_cr3[s];
    solve_node2_node3(s, c2[s] + c2_par[s] + cr2[s], c3g[s] + c3_par[s] + cr3[s], q2, q3);
    v_cr2[s] = v_node2[s];
    v_cr3[s] = v_node3[s];
  endtask

  // kT/C of the Cr switches as they open
  // Each draw leaves its charge on the Cr and takes it from the node it left.
  task automatic open_p1_noise(input int s);
    real n2, n3, q2, q3;
    n2 = noise_cr2_v / $sqrt(2.0) * normal();
    n3 = noise_cr3_v / $sqrt(2.0) * normal();
    v_cr2[s] += n2;
    v_node1[s] -= n2 * cr2[s] / c_node1_total(s);
    v_cr3[s] += n3;
    q2 = q_node2(s) - n3 * cr3[s];
    q3 = q_node3(s);
    solve_node2_node3(s, c2[s] + c2_par[s], c3g[s] + c3_par[s], q2, q3);
  endtask

  task automatic open_p2_noise(input int s);
    real n2, n3, q2, q3;
    n2 = noise_cr2_v / $sqrt(2.0) * normal();
    n3 = noise_cr3_v / $sqrt(2.0) * normal();
    v_cr2[s] += n2;
    v_cr3[s] += n3;
    q2 = q_node2(s) - n2 * cr2[s];
    q3 = q_node3(s) - n3 * cr3[s];
    solve_node2_node3(s, c2[s] + c2_par[s], c3g[s] + c3_par[s], q2, q3);
  endtask

  // kT/C of JN as it parts node 1 from node 3 at the handoff
  // The draw is the step between the two groups' voltages, and the charge
  // that gives it moves from node 3 with Cr3 to node 1.
  task automatic open_chain_noise(input int s);
    real step, group1, group3, q, q2, q3;
    step = noise_chain_v / $sqrt(2.0) * normal();
    group1 = c_node1_total(s);
    group3 = c3g[s] + c3_par[s] + cr3[s] + c3f[s];
    q = step * group1 * group3 / (group1 + group3);
    v_node1[s] += q / group1;
    q2 = q_node2(s) + cr2[s] * v_cr2[s];
    q3 = q_node3(s) + cr3[s] * v_cr3[s] - q;
    solve_node2_node3(s, c2[s] + c2_par[s] + cr2[s], c3g[s] + c3_par[s] + cr3[s], q2, q3);
    v_cr2[s] = v_node2[s];
    v_cr3[s] = v_node3[s];
  endtask

  // Comparator at node 3
  // Its inputs are crossed (N3N on INP), so D = 1 when v3n - v3p is above the
  // threshold, and a higher TRIM lowers the threshold as in the trim search.
  // Its noise is a part held for the frame, three first-order parts carried
  // from strobe to strobe and a part drawn at each decision. The held and
  // carried parts are drawn afresh at the frame's first decision, because
  // noise that outlasts a frame still differs from one frame to the next.
  function automatic logic strobe();
    real threshold, noise, held;
    held = noise_comparator_frame_v * normal();
    if (frame_start)
      comparator_frame = held;
    for (int band = 0; band < BANDS; band++) begin
      noise = noise_comparator_band_v[band] * normal();
      if (frame_start)
        comparator_band[band] = noise;
      else
        comparator_band[band] = band_correlation[band] * comparator_band[band]
                                + $sqrt(1.0 - band_correlation[band] ** 2) * noise;
    end
    frame_start = 1'b0;
    noise = comparator_frame + noise_comparator_v * normal();
    for (int band = 0; band < BANDS; band++)
      noise += comparator_band[band];
    threshold = offset_v - (real'(trim_q) - 8.0) * trim_step_v + noise;
    return (v_node3[N] - v_node3[P]) > threshold;
  endfunction

  initial begin
    read_params();
    band_correlation[0] = $exp(-6.283185307179586 * 1e4 * STROBE_PERIOD_S);
    band_correlation[1] = $exp(-6.283185307179586 * 1e5 * STROBE_PERIOD_S);
    band_correlation[2] = $exp(-6.283185307179586 * 1e6 * STROBE_PERIOD_S);
    comparator_frame = 0.0;
    for (int band = 0; band < BANDS; band++)
      comparator_band[band] = 0.0;
    frame_start = 1'b1;
    d = 1'b0;
    sampling = 1'b1;
    joined = 1'b1;
    p2_closed = 1'b0;
    plate_bits = 8'd0;
    vin_held = 0.0;
    last_sar_decision = 1'b0;
    for (int s = 0; s < 2; s++)
      track_input(s, 0.0);
  end

  // Rising edge: EN falls and P2 opens, the input is held as sampled
  always @(posedge CLK) begin
    if (p2_closed) begin
      for (int s = 0; s < 2; s++)
        open_p2_noise(s);
      p2_closed = 1'b0;
    end
    if (sample === 1'b1)
      vin_held = VIN;
  end

  // Falling edge: the high phase, then strobe and EN
  // The high phase is solved here, not at the rising edge, because the
  // controller's outputs for the cycle settle only after that edge. Nothing
  // reads the network in between, so the result is the same.
  always @(negedge CLK) begin
    if (sample === 1'b1) begin
      sampling = 1'b1;
      joined = 1'b1;
      for (int s = 0; s < 2; s++)
        track_input(s, VIN);
    end else if (sample === 1'b0) begin

      // Release the top plates, then drive the bottom plates
      if (sampling) begin
        for (int s = 0; s < 2; s++) begin
          track_input(s, vin_held);
          move_joined(s, noise_reset_v / $sqrt(2.0) * (c_group_a(s) + c3f[s]) * normal(),
                      noise_reset2_v / $sqrt(2.0) * (c_group_b(s) + c3f[s]) * normal());
          move_plates(s, plate_bits);
        end
        sampling = 1'b0;
        frame_start = 1'b1;
      end

      // Open the chain and P2 at the handoff
      if (joined && join_chain === 1'b0) begin
        joined = 1'b0;
        for (int s = 0; s < 2; s++) begin
          open_chain_noise(s);
          open_p2_noise(s);
        end
      end

      // Share through P1, then open it
      if (loop === 1'b1 && !joined)
        for (int s = 0; s < 2; s++) begin
          share_high(s);
          open_p1_noise(s);
        end
    end

    // Decide and apply the level
    d = strobe();
    if (join_chain === 1'b1 && sample === 1'b0)
      last_sar_decision = d;
    plate_bits = d ? level_hi : level_lo;
    if (sample === 1'b0)
      for (int s = 0; s < 2; s++)
        move_plates(s, plate_bits);

    // Close P2
    if (loop === 1'b1 && !joined) begin
      for (int s = 0; s < 2; s++)
        share_low(s);
      p2_closed = 1'b1;
    end
  end

endmodule
