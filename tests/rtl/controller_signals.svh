// Controller pins as bench signals

  logic        CLK   = 1'b0;
  logic        RST_N = 1'b1;
  logic        D     = 1'b0;
  logic [1:0]  MODE  = 2'b00;
  logic [3:0]  TRIM  = 4'd8;
  logic        SAMPLE, JOIN, LOOP, SHORT, OVER, DONE, BIT, BIT_VALID;
  logic [7:0]  LO, HI;
  logic [3:0]  TRIM_Q;
  logic [13:0] CODE;
  logic [4:0]  COARSE;
  logic [10:0] FINE;
