// Converter logic around the model

`timescale 1ns / 1ps

module logic_bench;

  import eurza_weights::*;

  localparam real PERIOD     = 125.0;
  localparam int  FRAME      = 144;
  localparam real FULL_SCALE = 1.8;

  // Allowed distance from the ideal code
  // The model's INL budget of 0.37 mV peak (3.4 LSB), six sigma of its 110 uV
  // rms noise (6 LSB) and a 0.3 mV trimmed offset (2.7 LSB) add up to 12 LSB.
  // Override with +tolerance=N.
  int tolerance = 12;

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic [1:0]  MODE  = 2'b00;
  logic [3:0]  TRIM  = 4'd8;
  real         VIN   = 0.0;
  logic [13:0] CODE;
  logic        OVER;
  logic [4:0]  COARSE;
  logic [10:0] FINE;
  logic        DONE, BIT, BIT_VALID;

  eurza_model model (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Frame plan
  real        plan_volts [$];
  logic [1:0] plan_mode [$];
  int         plan_change [$];
  int         plan_reset [$];
  string      plan_name [$];

  function automatic void add(input real volts, input logic [1:0] mode, input string name,
                              input int change_at = -1, input int reset_at = -1);
    plan_volts.push_back(volts);
    plan_mode.push_back(mode);
    plan_change.push_back(change_at);
    plan_reset.push_back(reset_at);
    plan_name.push_back(name);
  endfunction

  // Checks and their tally
  int checks = 0;
  int failures = 0;
  int index = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 50)
        $display("FAIL frame %0d (%s): %s", index, plan_name[index], what);
    end
  endtask

  function automatic real ideal_code(input real volts);
    return 8192.0 + volts / FULL_SCALE * 16384.0;
  endfunction

  function automatic bit all_known;
    return (^{CODE, OVER, COARSE, FINE, DONE, BIT, BIT_VALID}) !== 1'bx;
  endfunction

  // Per-frame state
  int          valid_count = 0;
  longint      weighted = 0;
  bit          quiet = 0;
  bit          have_result = 0;
  bit          framed = 0;
  int          cycles_since_done = 0;
  logic [13:0] held_code;
  logic        held_over;
  logic [4:0]  held_coarse;
  logic [10:0] held_fine;
  int          short_low = 16383;
  int          short_high = -1;

  // FINE from the frame's decisions and one of the two last-trial terms
  function automatic int fine_from_bits(input logic signed [WIDTH-1:0] base);
    longint sum = (longint'(base) + weighted + (longint'(1) << (FRACTION - 1))) >>> FRACTION;
    return (sum < 0) ? 0 : (sum > 2047) ? 2047 : int'(sum);
  endfunction

  // Judge the frame that has just ended
  task automatic judge_frame;
    real        volts = plan_volts[index];
    logic [1:0] mode = plan_mode[index];
    real        ideal = ideal_code(volts);
    int         error = int'(CODE) - $rtoi(ideal);
    int         expected_valid = (mode == 2'b11) ? 0 : 128;

    check(valid_count == expected_valid,
          $sformatf("%0d BIT_VALID pulses, expected %0d", valid_count, expected_valid));

    case (mode)
      2'b00: begin
        check(int'(FINE) == fine_from_bits(BASE_ONE_STEP) || int'(FINE) == fine_from_bits(BASE_TWO_STEPS),
              $sformatf("FINE %0d is not the weighted sum of BIT (%0d or %0d)", FINE,
                        fine_from_bits(BASE_ONE_STEP), fine_from_bits(BASE_TWO_STEPS)));
        if (volts > -0.9 && volts < 0.9) begin
          check(!OVER, "OVER set inside the range");
          check(error <= tolerance && error >= -tolerance,
                $sformatf("CODE %0d, ideal %.1f", CODE, ideal));
          check(int'(CODE) == (int'(COARSE) - 1) * 512 + int'(FINE),
                $sformatf("CODE %0d is not (COARSE %0d - 1) * 512 + FINE %0d", CODE, COARSE, FINE));
        end else if (volts >= 0.95) begin
          check(OVER && CODE == 14'd16383, $sformatf("CODE %0d OVER %b, not saturated high", CODE, OVER));
        end else if (volts <= -0.95) begin
          check(OVER && CODE == 14'd0, $sformatf("CODE %0d OVER %b, not saturated low", CODE, OVER));
        end else begin
          ideal = (ideal > 16383.0) ? 16383.0 : ideal;
          error = int'(CODE) - $rtoi(ideal);
          check(error <= tolerance && error >= -tolerance,
                $sformatf("CODE %0d wrapped or off at the range end, ideal %.1f", CODE, ideal));
          check(!OVER || CODE == 14'd16383 || CODE == 14'd0,
                $sformatf("OVER set with CODE %0d", CODE));
        end
      end
      2'b01: begin
        check(COARSE == 5'd16, $sformatf("COARSE %0d in input short", COARSE));
        check(int'(FINE) == fine_from_bits(BASE_ONE_STEP),
              $sformatf("FINE %0d is not the weighted sum of BIT (%0d)", FINE, fine_from_bits(BASE_ONE_STEP)));
        check(int'(CODE) == 15 * 512 + int'(FINE),
              $sformatf("CODE %0d is not 15 * 512 + FINE %0d", CODE, FINE));
        check(int'(CODE) - 8192 <= tolerance && int'(CODE) - 8192 >= -tolerance,
              $sformatf("CODE %0d in input short, far from 8192", CODE));
        short_low = (int'(CODE) < short_low) ? int'(CODE) : short_low;
        short_high = (int'(CODE) > short_high) ? int'(CODE) : short_high;
      end
      2'b10: begin
        check(have_result && {CODE, OVER, COARSE, FINE} == {held_code, held_over, held_coarse, held_fine},
              "result not held in raw bitstream mode");
      end
      2'b11: begin
        check(int'(CODE) == int'(COARSE) * 512 + 256,
              $sformatf("CODE %0d is not COARSE %0d * 512 + 256", CODE, COARSE));
        check(!OVER, "OVER set in coarse-only mode");
        check(real'(CODE) - ideal <= 256.0 + tolerance && ideal - real'(CODE) <= 256.0 + tolerance,
              $sformatf("coarse-only CODE %0d far from ideal %.1f", CODE, ideal));
      end
    endcase

    $display("logic_bench: frame %2d  %-26s mode %b  %8.4f V  COARSE %2d  FINE %4d  CODE %5d  OVER %b",
             index, plan_name[index], mode, volts, COARSE, FINE, CODE, OVER);
  endtask

  // Apply a frame's planned inputs ahead of it
  task automatic apply(input int next);
    if (next < plan_volts.size()) begin
      VIN = plan_volts[next];
      MODE = plan_mode[next];
      TRIM = 4'd8;
    end
  endtask

  // Reset in the fine phase, then follow the next full frame
  task automatic reset_mid_frame;
    $display("logic_bench: reset asserted after %0d BIT_VALID pulses", valid_count);
    quiet = 1;
    framed = 0;
    @(negedge CLK);
    RST_N = 1'b0;
    index++;
    apply(index);
    repeat (3) @(posedge CLK);
    @(negedge CLK);
    RST_N = 1'b1;
    valid_count = 0;
    weighted = 0;
    repeat (3) @(posedge CLK);
    #1 quiet = 0;
  endtask

  // Sample every output just after each rising edge
  always @(posedge CLK) begin
    #1;
    if (index < plan_volts.size()) begin
      check(all_known(), "unknown output");
      if (quiet) begin
        check(!DONE && !BIT_VALID, "DONE or BIT_VALID between a reset and the next frame");
      end else begin
        cycles_since_done++;
        if (BIT_VALID) begin
          if (BIT && valid_count < 128)
            weighted += longint'(WEIGHT[valid_count]);
          valid_count++;
        end
        if (plan_mode[index] == 2'b10 && !DONE && have_result)
          check({CODE, OVER, COARSE, FINE} == {held_code, held_over, held_coarse, held_fine},
                "result moved in raw bitstream mode");
        if (DONE) begin
          if (framed)
            check(cycles_since_done == FRAME, $sformatf("DONE %0d cycles after the last", cycles_since_done));
          framed = 1;
          cycles_since_done = 0;
          judge_frame();
          if (plan_mode[index] != 2'b10) begin
            held_code = CODE;
            held_over = OVER;
            held_coarse = COARSE;
            held_fine = FINE;
            have_result = 1;
          end
          valid_count = 0;
          weighted = 0;
          index++;
          apply(index);
        end else if (plan_change[index] >= 0 && valid_count == plan_change[index] && BIT_VALID) begin
          MODE = ~plan_mode[index];
          TRIM = 4'd3;
          VIN = -plan_volts[index];
        end else if (plan_reset[index] >= 0 && valid_count == plan_reset[index] && BIT_VALID) begin
          fork reset_mid_frame(); join_none
        end
      end
    end
  end

  initial begin
    void'($value$plusargs("tolerance=%d", tolerance));

    // Inputs across the range in normal mode
    for (int i = 0; i <= 16; i++)
      add(-0.87 + 1.74 * i / 16.0, 2'b00, "normal ramp");
    add(0.3141, 2'b00, "normal");
    add(-0.0331, 2'b00, "normal");

    // Input short with live pins
    add(0.6, 2'b01, "input short, +0.6 V pins");
    add(-0.6, 2'b01, "input short, -0.6 V pins");
    add(0.0, 2'b01, "input short, 0 V pins");

    // Raw bitstream between two results
    add(0.45, 2'b00, "normal before raw");
    add(-0.7, 2'b10, "raw bitstream");
    add(0.2, 2'b10, "raw bitstream");

    // Coarse only
    add(0.123, 2'b11, "coarse only");
    add(-0.501, 2'b11, "coarse only");
    add(0.87, 2'b11, "coarse only");

    // Mode and trim moved in mid-frame
    add(0.25, 2'b00, "mode changed mid-frame", 60);
    add(-0.4, 2'b00, "frame after mode change");

    // Reset in the fine phase
    add(0.6, 2'b00, "reset in fine phase", -1, 70);
    add(-0.35, 2'b00, "frame after reset");
    add(0.1, 2'b01, "input short after reset");

    // Saturation at both ends
    add(0.95, 2'b00, "above full scale");
    add(-0.95, 2'b00, "below full scale");
    add(0.9, 2'b00, "at +full scale");
    add(-0.9, 2'b00, "at -full scale");
    add(0.5, 2'b00, "normal after saturation");

    $display("logic_bench: %0d frames planned, tolerance %0d LSB", plan_volts.size(), tolerance);
    apply(0);
    #10 RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #30 RST_N = 1'b1;

    wait (index >= plan_volts.size());
    if (short_high >= 0)
      $display("logic_bench: input-short codes from %0d to %0d", short_low, short_high);
    $display("logic_bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // Watchdog
  initial begin
    #(PERIOD * FRAME * 40);
    $display("logic_bench: watchdog expired at frame %0d after %0d checks", index, checks);
    $fatal(1, "logic_bench: watchdog expired");
  end

endmodule
