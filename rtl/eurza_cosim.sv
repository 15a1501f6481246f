// Eurza controller for d_cosim

// The d_cosim shim assigns a vector's nodes MSB first: the first node of the
// input list is in_vec[8] and the last is in_vec[0]. The 58 outputs form one
// vector, out_vec[57:0], split into two ports because the shim tests output
// bits with a 32-bit shift and aliases bit 32 and above onto bits 0 to 25.
// out_high is declared first, so the output node list runs from out_vec[57]
// down to out_vec[0], exactly as for a single vector. The build stops if the
// generated model lists the ports in another order.
//
//   in_vec   [0] CLK  [1] RST_N  [2] D  [4:3] MODE  [8:5] TRIM
//   out_vec  [0] SAMPLE  [1] JOIN  [2] LOOP  [10:3] LO  [18:11] HI
//            [22:19] TRIM_Q  [36:23] CODE  [37] OVER  [42:38] COARSE
//            [53:43] FINE  [54] DONE  [55] BIT  [56] BIT_VALID  [57] SHORT

module eurza_cosim (
  input  logic [8:0]  in_vec,
  output logic [25:0] out_high,
  output logic [31:0] out_low
);

  logic [57:0] out_vec;

  assign {out_high, out_low} = out_vec;

  eurza_controller controller (
    .CLK       (in_vec[0]),
    .RST_N     (in_vec[1]),
    .D         (in_vec[2]),
    .MODE      (in_vec[4:3]),
    .TRIM      (in_vec[8:5]),
    .SAMPLE    (out_vec[0]),
    .JOIN      (out_vec[1]),
    .LOOP      (out_vec[2]),
    .LO        (out_vec[10:3]),
    .HI        (out_vec[18:11]),
    .TRIM_Q    (out_vec[22:19]),
    .CODE      (out_vec[36:23]),
    .OVER      (out_vec[37]),
    .COARSE    (out_vec[42:38]),
    .FINE      (out_vec[53:43]),
    .DONE      (out_vec[54]),
    .BIT       (out_vec[55]),
    .BIT_VALID (out_vec[56]),
    .SHORT     (out_vec[57])
  );

endmodule
