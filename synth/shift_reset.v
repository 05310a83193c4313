// Four-bit shift register with an asynchronous active-low reset.
module shift_reset (
  input  wire       clk,
  input  wire       reset_b,
  input  wire       din,
  output wire [3:0] q
);

  reg [3:0] stages;

  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      stages <= 4'b0000;
    else
      stages <= {stages[2:0], din};

  assign q = stages;

endmodule
