// Eurza conversion controller

module eurza_controller
  import eurza_weights::*;
(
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
  output logic        SHORT,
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
  localparam logic [4:0] SHORT_K   = 5'd16;

  localparam logic [1:0] MODE_NORMAL = 2'b00;
  localparam logic [1:0] MODE_SHORT  = 2'b01;
  localparam logic [1:0] MODE_RAW    = 2'b10;
  localparam logic [1:0] MODE_COARSE = 2'b11;

  localparam int RAW_WIDTH = ((WIDTH > 16) ? WIDTH : 16) + 1;
  localparam logic signed [WIDTH-1:0] HALF_LSB = WIDTH'(1 << (FRACTION - 1));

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
  logic [7:0]              cycle;
  logic [7:0]              next_cycle;
  logic [4:0]              trial;
  logic [3:0]              step;
  logic [4:0]              coarse_k;
  logic [1:0]              mode_q;
  logic [1:0]              frame_mode;
  logic signed [WIDTH-1:0] accumulator;

  assign next_cycle = (cycle == 8'(LAST_CYCLE)) ? 8'd0 : cycle + 8'd1;

  // Mode of the frame that the next edge belongs to
  assign frame_mode = (next_cycle == 8'd0) ? MODE : mode_q;

  // Next SAR trial and window
  logic [4:0]  next_trial;
  logic [3:0]  next_step;
  logic [4:0]  next_k;
  logic [5:0]  trial_level;

  assign next_trial  = D ? trial + 5'(step) : trial - 5'(step);
  assign next_step   = step >> 1;
  assign next_k      = D ? trial : trial - 5'd1;
  assign trial_level = {1'b0, next_trial} + 6'd1;

  // Weight of this fine cycle
  logic [6:0]              tap;
  logic signed [WIDTH-1:0] tap_weight;
  logic signed [WIDTH-1:0] first_sum;

  assign tap        = 7'(next_cycle - 8'(FIRST_COUNT));
  assign tap_weight = D ? WEIGHT[tap] : '0;

  // Start the sum from the last trial's term and the rounding half
  // D at the handoff edge is the last trial's decision: high leaves the trial
  // one step above k-1, low leaves it two steps above.
  assign first_sum = (frame_mode == MODE_SHORT || D) ? BASE_ONE_STEP + HALF_LSB
                                                    : BASE_TWO_STEPS + HALF_LSB;

  // Final code
  logic signed [WIDTH-1:0]     fine_sum;
  logic signed [RAW_WIDTH-1:0] raw_code;
  logic [10:0]                 fine_port;

  assign fine_sum = accumulator >>> FRACTION;

  assign raw_code = (mode_q == MODE_COARSE)
                  ? $signed(RAW_WIDTH'({coarse_k, 9'd256}))
                  : RAW_WIDTH'($signed({1'b0, coarse_k, 9'd0})) - RAW_WIDTH'(512)
                    + RAW_WIDTH'(fine_sum);

  // Clamp FINE to its 11-bit port
  // CODE is saturated on the full sum, so a clamped FINE never changes CODE.
  // Coarse-only frames report 768, which keeps CODE = (COARSE-1)*512 + FINE.
  assign fine_port = (mode_q == MODE_COARSE) ? 11'd768
                   : (fine_sum < 0)          ? 11'd0
                   : (fine_sum > WIDTH'(2047)) ? 11'd2047
                   : fine_sum[10:0];

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      cycle       <= 8'(LAST_CYCLE);
      mode_q      <= MODE_NORMAL;
      trial       <= 5'd16;
      step        <= 4'd8;
      coarse_k    <= 5'd0;
      accumulator <= '0;
      SAMPLE      <= 1'b1;
      JOIN        <= 1'b1;
      LOOP        <= 1'b0;
      LO          <= level_bits(MID_LEVEL);
      HI          <= level_bits(MID_LEVEL);
      TRIM_Q      <= MID_TRIM;
      SHORT       <= 1'b0;
      CODE        <= 14'd0;
      OVER        <= 1'b0;
      COARSE      <= 5'd0;
      FINE        <= 11'd0;
      DONE        <= 1'b0;
      BIT         <= 1'b0;
      BIT_VALID   <= 1'b0;
    end else begin
      cycle     <= next_cycle;
      SAMPLE    <= next_cycle < 8'(SAR_START);
      JOIN      <= next_cycle < 8'(HANDOFF);
      LOOP      <= frame_mode != MODE_COARSE
                   && next_cycle >= 8'(HANDOFF) && next_cycle <= 8'(LAST_COUNT);
      DONE      <= next_cycle == 8'(RESULT_CYCLE);
      BIT_VALID <= frame_mode != MODE_COARSE
                   && next_cycle >= 8'(FIRST_COUNT) && next_cycle <= 8'(LAST_COUNT);
      SHORT     <= frame_mode == MODE_SHORT;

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
      // In input short the plates stay on level 17 through the SAR cycles. That
      // is the level a normal frame holds after its last trial when trial 16 is
      // decided high, so k = 16 and the ROM's one-step term applies.
      if (next_cycle == 8'(SAR_START) && frame_mode != MODE_SHORT) begin
        LO <= level_bits(6'({1'b0, trial} + 6'd1 - 6'(step)));
        HI <= level_bits(6'({1'b0, trial} + 6'd1 + 6'(step)));
      end

      // Resolve one trial, offer the next pair
      // The step is zero after edge 12, so the last trial is held on LO and HI.
      if (next_cycle > 8'(SAR_START) && next_cycle < 8'(HANDOFF)
          && frame_mode != MODE_SHORT) begin
        trial <= next_trial;
        step  <= next_step;
        LO    <= level_bits(trial_level - 6'(next_step));
        HI    <= level_bits(trial_level + 6'(next_step));
      end

      // Choose k and open the window [k-1, k+2]
      if (next_cycle == 8'(HANDOFF)) begin
        if (frame_mode == MODE_SHORT) begin
          coarse_k <= SHORT_K;
          LO       <= level_bits({1'b0, SHORT_K});
          HI       <= level_bits({1'b0, SHORT_K} + 6'd3);
        end else begin
          coarse_k <= next_k;
          LO       <= level_bits({1'b0, next_k});
          HI       <= level_bits({1'b0, next_k} + 6'd3);
        end
        accumulator <= first_sum;
      end

      // Park the plates after the SAR in coarse-only mode
      if (next_cycle == 8'(HANDOFF) && frame_mode == MODE_COARSE) begin
        LO <= level_bits(MID_LEVEL);
        HI <= level_bits(MID_LEVEL);
      end

      // Weigh the feedback decisions
      if (next_cycle >= 8'(FIRST_COUNT) && next_cycle <= 8'(LAST_COUNT)
          && frame_mode != MODE_COARSE) begin
        accumulator <= accumulator + tap_weight;
        BIT         <= D;
      end

      // Publish the result, or hold it in raw bitstream mode
      if (next_cycle == 8'(RESULT_CYCLE)) begin
        LO <= level_bits(MID_LEVEL);
        HI <= level_bits(MID_LEVEL);
        if (mode_q != MODE_RAW) begin
          COARSE <= coarse_k;
          FINE   <= fine_port;
          OVER   <= raw_code < 0 || raw_code > RAW_WIDTH'(16383);
          if (raw_code < 0)
            CODE <= 14'd0;
          else if (raw_code > RAW_WIDTH'(16383))
            CODE <= 14'd16383;
          else
            CODE <= raw_code[13:0];
        end
      end
    end

endmodule
