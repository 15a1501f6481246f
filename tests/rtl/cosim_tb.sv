// d_cosim wrapper bit order

`timescale 1ns / 1ps

module cosim_tb;

  localparam real PERIOD = 125.0;
  localparam int  FRAME  = 144;

  `include "controller_signals.svh"
  logic [25:0] out_high;
  logic [31:0] out_low;

  eurza_controller reference (.*);

  eurza_cosim dut (
    .in_vec   ({TRIM, MODE, D, RST_N, CLK}),
    .out_high (out_high),
    .out_low  (out_low)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  integer seed = 11;

  always @(negedge CLK)
    D <= #5 $random(seed) & 1;

  int checks = 0;
  int failures = 0;

  // Compare every field on both clock edges
  task automatic compare(input string where);
    logic [57:0] out_vec = {out_high, out_low};
    checks++;
    if (out_vec[0] !== SAMPLE || out_vec[1] !== JOIN || out_vec[2] !== LOOP
        || out_vec[10:3] !== LO || out_vec[18:11] !== HI || out_vec[22:19] !== TRIM_Q
        || out_vec[36:23] !== CODE || out_vec[37] !== OVER || out_vec[42:38] !== COARSE
        || out_vec[53:43] !== FINE || out_vec[54] !== DONE || out_vec[55] !== BIT
        || out_vec[56] !== BIT_VALID || out_vec[57] !== SHORT) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s at %0t: out_vec %b", where, $time, out_vec);
    end
  endtask

  always @(posedge CLK) #2 compare("after rising edge");
  always @(negedge CLK) #20 compare("after strobe");

  initial begin
    $display("cosim_tb: comparing eurza_cosim with the controller over 4 frames");
    #10 RST_N = 1'b0;
    repeat (2) @(posedge CLK);
    #30 RST_N = 1'b1;
    for (int frame = 0; frame < 4; frame++) begin
      TRIM = 4'(frame * 5 + 3);
      MODE = 2'(frame);
      repeat (FRAME) @(posedge CLK);
    end
    #10;
    $display("cosim_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "cosim_tb failed");
    $finish;
  end

endmodule
