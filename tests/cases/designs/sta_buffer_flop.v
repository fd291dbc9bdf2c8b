// Clock buffer driving the clock of one reset flop, all inputs from ports.
module sta_buffer_flop (
  input  wire clk,
  input  wire d,
  input  wire reset_b,
  output wire q
);
  wire clk_buffered;

  sky130_fd_sc_hd__clkbuf_8 clock_buffer (.A(clk), .X(clk_buffered));
  sky130_fd_sc_hd__dfrtp_4 flop (.CLK(clk_buffered), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
