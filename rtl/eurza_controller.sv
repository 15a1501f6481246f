// Eurza conversion controller

module eurza_controller (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        D,
  input  logic [1:0]  MODE,
  input  logic [3:0]  TRIM,
  output logic        SAMPLE,
  output logic        JOIN,
  output logic        LOOP,
  output logic [7:0]  LO,
  output logic [7:0]  HI,
  output logic [3:0]  TRIM_Q,
  output logic [13:0] CODE,
  output logic        OVER,
  output logic [4:0]  COARSE,
  output logic [10:0] FINE,
  output logic        DONE,
  output logic        BIT,
  output logic        BIT_VALID
);

  localparam int LAST_CYCLE   = 143;
  localparam int SAR_START    = 8;
  localparam int HANDOFF      = 13;
  localparam int FIRST_COUNT  = 14;
  localparam int LAST_COUNT   = 141;
  localparam int RESULT_CYCLE = 142;
  localparam logic [5:0] MID_LEVEL = 6'd17;
  localparam logic [3:0] MID_TRIM  = 4'd8;

  // Level to segment bits
  // Segments 0 to 4 carry b = clamp(L-1, 0, 31) in binary, segments 5 to 7
  // carry the remaining L-b steps as a thermometer.
  function automatic logic [7:0] level_bits(input logic [5:0] level);
    logic [4:0] binary;
    logic [5:0] rest;
    if (level == 6'd0)
      binary = 5'd0;
    else if (level > 6'd32)
      binary = 5'd31;
    else
      binary = 5'(level - 6'd1);
    rest = level - {1'b0, binary};
    return {rest >= 6'd3, rest >= 6'd2, rest >= 6'd1, binary};
  endfunction

  // Reset synchronizer
  // Release passes through two flops, so cycle 0 starts on the third rising
  // edge after RST_N rises.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Frame state
  logic [7:0] cycle;
  logic [7:0] next_cycle;
  logic [4:0] trial;
  logic [3:0] step;
  logic [4:0] coarse_k;
  logic [7:0] ones;
  logic       trial_above;

  // Only the normal mode is built, so the latched mode is not read yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0] mode_q;
  /* verilator lint_on UNUSEDSIGNAL */

  assign next_cycle = (cycle == 8'(LAST_CYCLE)) ? 8'd0 : cycle + 8'd1;

  // Next SAR trial and window
  logic [4:0]  next_trial;
  logic [3:0]  next_step;
  logic [4:0]  next_k;
  logic [5:0]  trial_level;

  assign next_trial  = D ? trial + 5'(step) : trial - 5'(step);
  assign next_step   = step >> 1;
  assign next_k      = D ? trial : trial - 5'd1;
  assign trial_level = {1'b0, next_trial} + 6'd1;

  // Final code
  // The joined SAR leaves part of the residue on nodes 2 and 3, and the slow
  // node 2 returns only some of it within 128 cycles, so a plain count of ones
  // errs by about a third of the last trial's distance from the input. The
  // count is therefore weighted 3/4 (9 LSBs a one) and the last trial, one or
  // two steps above k-1, adds a quarter step (128 LSBs) for each step.
  logic [10:0]        fine_value;
  logic signed [16:0] raw_code;

  assign fine_value = {ones, 3'b000} + {3'b000, ones} + (trial_above ? 11'd256 : 11'd128);
  assign raw_code   = $signed({3'b000, coarse_k, 9'd0}) - 17'sd512
                    + $signed({6'd0, fine_value});

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      cycle     <= 8'(LAST_CYCLE);
      mode_q    <= 2'b00;
      trial     <= 5'd16;
      step      <= 4'd8;
      coarse_k  <= 5'd0;
      ones      <= 8'd0;
      trial_above <= 1'b0;
      SAMPLE    <= 1'b1;
      JOIN      <= 1'b1;
      LOOP      <= 1'b0;
      LO        <= level_bits(MID_LEVEL);
      HI        <= level_bits(MID_LEVEL);
      TRIM_Q    <= MID_TRIM;
      CODE      <= 14'd0;
      OVER      <= 1'b0;
      COARSE    <= 5'd0;
      FINE      <= 11'd0;
      DONE      <= 1'b0;
      BIT       <= 1'b0;
      BIT_VALID <= 1'b0;
    end else begin
      cycle     <= next_cycle;
      SAMPLE    <= next_cycle < 8'(SAR_START);
      JOIN      <= next_cycle < 8'(HANDOFF);
      LOOP      <= next_cycle >= 8'(HANDOFF) && next_cycle <= 8'(LAST_COUNT);
      DONE      <= next_cycle == 8'(RESULT_CYCLE);
      BIT_VALID <= next_cycle >= 8'(FIRST_COUNT) && next_cycle <= 8'(LAST_COUNT);

      // Latch mode and trim, park the plates on level 17
      if (next_cycle == 8'd0) begin
        mode_q <= MODE;
        TRIM_Q <= TRIM;
        trial  <= 5'd16;
        step   <= 4'd8;
        LO     <= level_bits(MID_LEVEL);
        HI     <= level_bits(MID_LEVEL);
      end

      // Offer both outcomes of the first trial
      if (next_cycle == 8'(SAR_START)) begin
        LO <= level_bits(6'({1'b0, trial} + 6'd1 - 6'(step)));
        HI <= level_bits(6'({1'b0, trial} + 6'd1 + 6'(step)));
      end

      // Resolve one trial, offer the next pair
      // The step is zero after edge 12, so the last trial is held on LO and HI.
      if (next_cycle > 8'(SAR_START) && next_cycle < 8'(HANDOFF)) begin
        trial <= next_trial;
        step  <= next_step;
        LO    <= level_bits(trial_level - 6'(next_step));
        HI    <= level_bits(trial_level + 6'(next_step));
      end

      // Choose k and open the window [k-1, k+2]
      if (next_cycle == 8'(HANDOFF)) begin
        coarse_k    <= next_k;
        trial_above <= !D;
        ones        <= 8'd0;
        LO       <= level_bits({1'b0, next_k});
        HI       <= level_bits({1'b0, next_k} + 6'd3);
      end

      // Count the feedback decisions
      if (next_cycle >= 8'(FIRST_COUNT) && next_cycle <= 8'(LAST_COUNT)) begin
        ones <= ones + {7'd0, D};
        BIT  <= D;
      end

      // Publish the result
      if (next_cycle == 8'(RESULT_CYCLE)) begin
        LO     <= level_bits(MID_LEVEL);
        HI     <= level_bits(MID_LEVEL);
        COARSE <= coarse_k;
        FINE   <= fine_value;
        OVER   <= raw_code < 0 || raw_code > 17'sd16383;
        if (raw_code < 0)
          CODE <= 14'd0;
        else if (raw_code > 17'sd16383)
          CODE <= 14'd16383;
        else
          CODE <= raw_code[13:0];
      end
    end

endmodule
