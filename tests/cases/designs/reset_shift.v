// Eight-stage shift register with an active-low asynchronous reset.
module reset_shift (
  input  wire       clk,
  input  wire       reset_n,
  input  wire       d,
  output wire [7:0] q
);
  reg [7:0] stages;

  always @(posedge clk or negedge reset_n)
    if (!reset_n) stages <= 8'd0;
    else stages <= {stages[6:0], d};

  assign q = stages;
endmodule
