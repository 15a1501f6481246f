// Controller conversion frames

`timescale 1ns / 1ps

module controller_tb;

  import eurza_weights::*;

  `include "segment_levels.svh"

  localparam real PERIOD     = 125.0;
  localparam real STEP_VOLTS = 0.05625;
  localparam int  FRAME      = 144;
  // The stand-in below is not the passive loop that the weight ROM is fitted
  // to, so its codes are held only to a coarse bound here. The logic bench
  // holds the model to the ideal code.
  localparam int  TOLERANCE  = 64;

  `include "controller_signals.svh"

  eurza_controller dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Frame plan: a forced decision of 0 or 1, or -1 to let the stand-in decide
  localparam int FIXED_FRAMES = 17;
  localparam int RANDOM_FRAMES = 12;
  localparam int MODE_FRAMES = 9;
  localparam int FRAMES = FIXED_FRAMES + RANDOM_FRAMES + MODE_FRAMES;

  real        plan_volts [FRAMES];
  int         plan_force [FRAMES];
  logic [1:0] plan_mode [FRAMES];
  real    fixed_volts [FIXED_FRAMES] = '{0.3, 0.0, 0.0, -0.95, -0.899, -0.87, -0.6, -0.2,
                                         -0.03, 0.0, 0.02, 0.61, 0.85, 0.87, 0.899, 0.95, 0.45};
  integer seed = 20240;

  // Mode frames: input short, raw bitstream and coarse only, each at live inputs
  logic [1:0] mode_frames [MODE_FRAMES] = '{2'b01, 2'b01, 2'b00, 2'b10, 2'b10, 2'b11, 2'b11, 2'b11, 2'b01};
  real        mode_volts [MODE_FRAMES] = '{0.62, -0.41, 0.33, -0.7, 0.5, 0.123, -0.501, 0.87, 0.0};

  initial begin
    for (int i = 0; i < FRAMES; i++) begin
      plan_force[i] = -1;
      plan_mode[i] = 2'b00;
      if (i < FIXED_FRAMES)
        plan_volts[i] = fixed_volts[i];
      else if (i < FIXED_FRAMES + RANDOM_FRAMES)
        plan_volts[i] = ($itor({$random(seed)} % 18400) - 9200.0) / 10000.0;
      else begin
        plan_volts[i] = mode_volts[i - FIXED_FRAMES - RANDOM_FRAMES];
        plan_mode[i] = mode_frames[i - FIXED_FRAMES - RANDOM_FRAMES];
      end
    end
    plan_force[1] = 1;
    plan_force[2] = 0;
  end

  // Stand-in for the analog chain
  // The plates take the level the selectors latch after each strobe. In the
  // fine phase a first-order integrator replaces the passive loop filter. It
  // starts from the handoff residue times a third of the frame's 128 cycles,
  // which gives the count the same bias as the passive loop's slow node 2.
  real vin = 0.0;
  int  force_decision = -1;
  int  plates = 17;
  real residue = 0.0;
  bit  in_loop = 0;

  function automatic real level_volts(input int level);
    return (level - 17) * STEP_VOLTS;
  endfunction

  function automatic real sampled_volts;
    return SHORT ? 0.0 : vin;
  endfunction

  always @(negedge CLK) begin
    #5;
    if (LOOP && !in_loop) begin
      residue = (sampled_volts() - level_volts(plates)) * 128.0 / 3.0;
      in_loop = 1;
    end
    if (!LOOP)
      in_loop = 0;

    if (force_decision >= 0)
      D = force_decision[0];
    else if (LOOP)
      D = residue > 0.0;
    else
      D = sampled_volts() > level_volts(plates);

    #5;
    plates = level_of(D ? HI : LO);
    if (LOOP)
      residue = residue + sampled_volts() - level_volts(plates);
  end

  // Checks and their tally
  int checks = 0;
  int failures = 0;
  int frame = -1;
  int cycle = -1;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL frame %0d cycle %0d: %s", frame, cycle, what);
    end
  endtask

  // Reference for one frame
  int          sar_bits [5];
  int          reference_k;
  int          ones;
  longint      weighted;
  logic [3:0]  trim_latched;
  logic [1:0]  mode_latched;
  logic [13:0] code_held;
  logic        over_held;
  logic [4:0]  coarse_held;
  logic [10:0] fine_held;
  logic        decision_at_edge;

  function automatic int sar_trial(input int decided);
    int value = 1 << (4 - decided);
    for (int i = 0; i < decided; i++)
      value += sar_bits[i] << (4 - i);
    return value;
  endfunction

  function automatic int expected_k(input real volts);
    real position = volts / STEP_VOLTS + 16.0;
    int k = $rtoi($ceil(position)) - 1;
    if (position < 0.0)
      k = 0;
    return (k < 0) ? 0 : (k > 31) ? 31 : k;
  endfunction

  task automatic check_levels(input int low, input int high, input string phase);
    check(well_formed(LO) && well_formed(HI), {phase, ": segment word malformed"});
    check(level_of(LO) == low,
          $sformatf("%s: LO level %0d, expected %0d", phase, level_of(LO), low));
    check(level_of(HI) == high,
          $sformatf("%s: HI level %0d, expected %0d", phase, level_of(HI), high));
  endtask

  // FINE from the frame's decisions, as the weight ROM gives it
  function automatic int weighted_fine(input bit one_step);
    longint base = one_step ? longint'(BASE_ONE_STEP) : longint'(BASE_TWO_STEPS);
    longint sum = (base + weighted + (longint'(1) << (FRACTION - 1))) >>> FRACTION;
    return (sum < 0) ? 0 : (sum > 2047) ? 2047 : int'(sum);
  endfunction

  task automatic check_result;
    int  fine = weighted_fine(mode_latched == 2'b01 || sar_bits[4]);
    int  raw = (reference_k - 1) * 512 + fine;
    int  saturated = (raw < 0) ? 0 : (raw > 16383) ? 16383 : raw;
    real ideal = 8192.0 + vin / 1.8 * 16384.0;

    case (mode_latched)
      2'b10: begin
        check({CODE, OVER, COARSE, FINE} == {code_held, over_held, coarse_held, fine_held},
              "result published in raw bitstream mode");
      end
      2'b11: begin
        check(COARSE == 5'(reference_k), $sformatf("COARSE %0d, expected %0d", COARSE, reference_k));
        check(CODE == 14'(reference_k * 512 + 256),
              $sformatf("CODE %0d, expected %0d in coarse-only mode", CODE, reference_k * 512 + 256));
        check(FINE == 11'd768 && !OVER, "FINE not 768 or OVER set in coarse-only mode");
        check(reference_k == expected_k(vin),
              $sformatf("k %0d, expected %0d at %.4f V", reference_k, expected_k(vin), vin));
      end
      default: begin
        check(COARSE == 5'(reference_k), $sformatf("COARSE %0d, expected %0d", COARSE, reference_k));
        check(FINE == 11'(fine), $sformatf("FINE %0d, expected %0d", FINE, fine));
        check(CODE == 14'(saturated), $sformatf("CODE %0d, expected %0d", CODE, saturated));
        check(OVER == (raw != saturated), $sformatf("OVER %b for raw code %0d", OVER, raw));
      end
    endcase

    if (mode_latched == 2'b00 && force_decision < 0 && vin > -0.9 && vin < 0.9) begin
      check(reference_k == expected_k(vin),
            $sformatf("k %0d, expected %0d at %.4f V", reference_k, expected_k(vin), vin));
      check($abs(real'(CODE) - ideal) <= TOLERANCE,
            $sformatf("CODE %0d is far from ideal %.1f", CODE, ideal));
    end
    if (mode_latched == 2'b00 && force_decision < 0 && (vin <= -0.9 || vin >= 0.9))
      check(OVER && CODE == ((vin > 0.0) ? 14'd16383 : 14'd0), "out-of-range input not saturated");
    if (mode_latched == 2'b01)
      check($abs(real'(CODE) - 8192.0) <= TOLERANCE, $sformatf("CODE %0d in input short", CODE));

    if (force_decision >= 0)
      $display("frame %2d  D held at %0d   mode %b  k %2d  ones %3d  FINE %4d  CODE %5d  OVER %b",
               frame, force_decision, mode_latched, reference_k, ones, FINE, CODE, OVER);
    else
      $display("frame %2d  %8.4f V    mode %b  k %2d  ones %3d  FINE %4d  CODE %5d  OVER %b",
               frame, vin, mode_latched, reference_k, ones, FINE, CODE, OVER);
  endtask

  // Look for X or Z on any output
  // The reduction is used because this Icarus mis-evaluates $isunknown on a
  // concatenation inside an expression.
  function automatic bit all_known;
    return (^{SAMPLE, JOIN, LOOP, LO, HI, TRIM_Q, SHORT, CODE, OVER, COARSE, FINE,
              DONE, BIT, BIT_VALID}) !== 1'bx;
  endfunction

  // Per-cycle checks, just after the outputs settle
  task automatic check_cycle;
    bit fine_cycles = mode_latched != 2'b11;

    check(all_known(), "unknown output");
    check(SAMPLE == (cycle < 8), "SAMPLE");
    check(JOIN == (cycle < 13), "JOIN");
    check(LOOP == (fine_cycles && cycle >= 13 && cycle <= 141), "LOOP");
    check(DONE == (cycle == 142), "DONE");
    check(BIT_VALID == (fine_cycles && cycle >= 14 && cycle <= 141), "BIT_VALID");
    check(SHORT == (mode_latched == 2'b01), "SHORT not high for exactly the input-short frames");
    check(TRIM_Q == trim_latched, "TRIM_Q not the trim latched at frame start");
    check(dut.mode_q == mode_latched, "MODE not latched at frame start");

    if (cycle >= 9 && cycle <= 13)
      sar_bits[cycle - 9] = decision_at_edge;

    if (cycle == 13) begin
      reference_k = 0;
      for (int i = 0; i < 5; i++)
        reference_k += sar_bits[i] << (4 - i);
      if (mode_latched == 2'b01)
        reference_k = 16;
      ones = 0;
      weighted = 0;
    end

    if (cycle < 8 || cycle >= 142)
      check_levels(17, 17, "park");
    else if (mode_latched == 2'b01 && cycle < 13)
      check_levels(17, 17, "input short, SAR skipped");
    else if (cycle < 12)
      check_levels(sar_trial(cycle - 8) - (8 >> (cycle - 8)) + 1,
                   sar_trial(cycle - 8) + (8 >> (cycle - 8)) + 1, "SAR");
    else if (cycle == 12)
      check_levels(sar_trial(4) + 1, sar_trial(4) + 1, "SAR hold");
    else if (!fine_cycles)
      check_levels(17, 17, "coarse only, parked");
    else
      check_levels(reference_k, reference_k + 3, "window");

    if (fine_cycles && cycle >= 14 && cycle <= 141) begin
      check(BIT == decision_at_edge, "BIT is not the last decision");
      ones += decision_at_edge;
      if (decision_at_edge)
        weighted += longint'(WEIGHT[cycle - 14]);
    end

    if (cycle == 142) begin
      check_result();
      code_held = CODE;
      over_held = OVER;
      coarse_held = COARSE;
      fine_held = FINE;
    end else if (frame > 0) begin
      check({CODE, OVER, COARSE, FINE} == {code_held, over_held, coarse_held, fine_held},
            "result changed outside cycle 142");
    end
  endtask

  // Stimulus and frame bookkeeping on every rising edge
  always @(posedge CLK) begin
    decision_at_edge = D;
    if (cycle >= 0)
      cycle = (cycle + 1) % FRAME;
    if (cycle == 0) begin
      frame++;
      trim_latched = TRIM;
      mode_latched = MODE;
    end
    #2;
    if (cycle >= 0)
      check_cycle();

    // Move TRIM and MODE mid-frame to prove they are latched
    if (cycle == 70) begin
      TRIM = 4'((frame + 5) % 16);
      MODE = ~mode_latched;
    end
    if (cycle == 100)
      MODE = mode_latched ^ 2'b01;

    // Set up the next frame's input and mode
    if (cycle == 143) begin
      if (frame + 1 >= FRAMES) begin
        $display("controller_tb: %0d frames, %0d checks, %0d failures", frame + 1, checks, failures);
        if (failures != 0)
          $fatal(1, "controller_tb failed");
        $finish;
      end
      vin = plan_volts[frame + 1];
      force_decision = plan_force[frame + 1];
      MODE = plan_mode[frame + 1];
    end
  end

  // Reset, then start the frame count at the third edge after release
  initial begin
    vin = plan_volts[0];
    force_decision = plan_force[0];
    TRIM = 4'd3;
    #10 RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #30 RST_N = 1'b1;
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    cycle = FRAME - 1;
    $display("controller_tb: reset released, running %0d frames", FRAMES);
  end

  // Watchdog
  initial begin
    #(PERIOD * FRAME * (FRAMES + 2));
    $fatal(1, "controller_tb: watchdog expired after %0d checks", checks);
  end

endmodule
