// Eurza model conversion bench

`timescale 1ns/1ps

module eurza_model_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  mode = 2'b00;
  logic [3:0]  trim = 4'd8;
  real         vin = 0.0;
  logic [13:0] code;
  logic        over;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic        done, bit_out, bit_valid;

  eurza_model model (
    .CLK(clk), .RST_N(rst_n), .MODE(mode), .TRIM(trim), .VIN(vin),
    .CODE(code), .OVER(over), .COARSE(coarse), .FINE(fine),
    .DONE(done), .BIT(bit_out), .BIT_VALID(bit_valid)
  );

  always #62.5 clk = ~clk;

  string  inputs_path, out_path, line;
  int     inputs_fd, out_fd, mode_arg, trim_arg, count, bit_count;
  real    values[$];
  real    value;
  logic [127:0] bits;
  string  bit_text;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "eurza_model_tb: needs +inputs=FILE and +out=FILE");
    mode_arg = 0;
    trim_arg = 8;
    void'($value$plusargs("mode=%d", mode_arg));
    void'($value$plusargs("trim=%d", trim_arg));
    mode = 2'(mode_arg);
    trim = 4'(trim_arg);

    // Read the input list
    inputs_fd = $fopen(inputs_path, "r");
    if (inputs_fd == 0)
      $fatal(1, "eurza_model_tb: cannot open %s", inputs_path);
    while ($fgets(line, inputs_fd) > 0)
      if ($sscanf(line, "%g", value) == 1)
        values.push_back(value);
    $fclose(inputs_fd);
    if (values.size() == 0)
      $fatal(1, "eurza_model_tb: %s holds no input", inputs_path);

    out_fd = $fopen(out_path, "w");
    if (out_fd == 0)
      $fatal(1, "eurza_model_tb: cannot write %s", out_path);
    $display("eurza_model_tb: %0d conversions, MODE %0d, TRIM %0d", values.size(), mode_arg, trim_arg);

    // Convert each input in its own frame
    vin = values[0];
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    count = 0;
    bit_count = 0;
    while (count < values.size()) begin
      @(posedge clk);
      #1;
      if (bit_valid === 1'b1) begin
        bits[bit_count] = bit_out;
        bit_count++;
      end
      if (done === 1'b1) begin
        bit_text = "";
        for (int i = 0; i < 128; i++)
          bit_text = {bit_text, (i < bit_count && bits[i]) ? "1" : "0"};
        $fdisplay(out_fd, "%.9f %0d %0d %0d %0d %0d %0d %s", values[count], code, coarse, fine, over,
                  model.last_sar_decision, bit_count, bit_text);
        count++;
        bit_count = 0;
        if (count < values.size())
          vin = values[count];
        if (count % 2048 == 0)
          $display("eurza_model_tb: %0d of %0d done", count, values.size());
      end
    end
    $fclose(out_fd);
    $display("eurza_model_tb: finished");
    $finish;
  end

endmodule
