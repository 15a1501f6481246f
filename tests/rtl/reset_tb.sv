// Controller reset behaviour

`timescale 1ns / 1ps

module reset_tb;

  `include "segment_levels.svh"

  localparam real PERIOD = 125.0;
  localparam int  FRAME  = 144;

  `include "controller_signals.svh"

  eurza_controller dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Seeded random decisions after each strobe
  integer seed = 7;

  always @(negedge CLK)
    D <= #5 $random(seed) & 1;

  int checks = 0;
  int failures = 0;
  string step_name = "start";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL %s at %0t: %s", step_name, $time, what);
    end
  endtask

  function automatic bit all_known;
    return (^{SAMPLE, JOIN, LOOP, LO, HI, TRIM_Q, SHORT, CODE, OVER, COARSE, FINE,
              DONE, BIT, BIT_VALID}) !== 1'bx;
  endfunction

  // Flag X or Z the moment any output moves after the first reset
  bit armed = 0;

  always @(SAMPLE or JOIN or LOOP or LO or HI or TRIM_Q or SHORT or CODE or OVER or COARSE or FINE
           or DONE or BIT or BIT_VALID)
    if (armed)
      check(all_known(), "unknown output");

  task automatic check_reset_state(input string what);
    check(all_known(), {what, ": unknown output"});
    check(SAMPLE && JOIN && !LOOP, {what, ": SAMPLE, JOIN, LOOP not those of a sample cycle"});
    check(level_of(LO) == 17 && level_of(HI) == 17 && well_formed(LO) && well_formed(HI),
          {what, ": plates not parked on level 17"});
    check(TRIM_Q == 4'd8, {what, ": TRIM_Q not mid code"});
    check(CODE == 0 && !OVER && COARSE == 0 && FINE == 0, {what, ": result not cleared"});
    check(!DONE && !BIT && !BIT_VALID, {what, ": DONE or BIT_VALID asserted"});
    check(!SHORT, {what, ": SHORT asserted, so the pins are cut off"});
  endtask

  // Release, then expect cycle 0 on the third rising edge
  task automatic release_and_follow(input logic [3:0] trim, input int frames);
    TRIM = trim;
    RST_N = 1'b1;
    for (int edge_count = 1; edge_count <= 2; edge_count++) begin
      @(posedge CLK);
      #2 check_reset_state($sformatf("edge %0d after release", edge_count));
    end
    for (int cycle = 0; cycle < frames * FRAME; cycle++) begin
      int n = cycle % FRAME;
      @(posedge CLK);
      #2;
      check(SAMPLE == (n < 8), $sformatf("SAMPLE in cycle %0d", n));
      check(JOIN == (n < 13), $sformatf("JOIN in cycle %0d", n));
      check(LOOP == (n >= 13 && n <= 141), $sformatf("LOOP in cycle %0d", n));
      check(DONE == (n == 142), $sformatf("DONE in cycle %0d", n));
      check(BIT_VALID == (n >= 14 && n <= 141), $sformatf("BIT_VALID in cycle %0d", n));
      check(TRIM_Q == trim, $sformatf("TRIM_Q in cycle %0d", n));
      if (n == 142)
        $display("reset_tb: frame done, CODE %0d COARSE %0d FINE %0d", CODE, COARSE, FINE);
    end
  endtask

  initial begin
    $display("reset_tb: asserting RST_N before the first clock edge");
    #10 RST_N = 1'b0;
    #1 check_reset_state("asserted before any edge");
    armed = 1;
    repeat (4) begin
      @(posedge CLK);
      #2 check_reset_state("held in reset");
    end

    step_name = "release mid-cycle";
    $display("reset_tb: %s", step_name);
    #40 release_and_follow(4'd5, 2);

    step_name = "assert in the fine phase";
    $display("reset_tb: %s", step_name);
    repeat (60) @(posedge CLK);
    @(negedge CLK);
    #10 RST_N = 1'b0;
    #1 check_reset_state("asserted between edges");
    repeat (3) @(posedge CLK);
    #2 check_reset_state("held after fine phase");

    step_name = "release just before an edge";
    $display("reset_tb: %s", step_name);
    @(negedge CLK);
    #(PERIOD / 2 - 1.0) release_and_follow(4'd12, 1);

    step_name = "assert while DONE is high";
    $display("reset_tb: %s", step_name);
    repeat (143) @(posedge CLK);
    #2 check(DONE, "DONE not high in cycle 142");
    #20 RST_N = 1'b0;
    #1 check_reset_state("asserted in cycle 142");

    step_name = "release after short reset";
    $display("reset_tb: %s", step_name);
    #30 release_and_follow(4'd0, 1);

    $display("reset_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0)
      $fatal(1, "reset_tb failed");
    $finish;
  end

  // Watchdog
  initial begin
    #(PERIOD * FRAME * 8);
    $fatal(1, "reset_tb: watchdog expired after %0d checks", checks);
  end

endmodule
