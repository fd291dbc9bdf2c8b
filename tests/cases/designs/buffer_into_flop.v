// A clkbuf_8 drives the clock of a dfrtp_4, both placed by position in the kit's port order.
module buffer_into_flop (clock, data, reset_n, q);
  input clock;
  input data;
  input reset_n;
  output q;

  wire buffered_clock;

  sky130_fd_sc_hd__clkbuf_8 clock_buffer (buffered_clock, clock);
  sky130_fd_sc_hd__dfrtp_4 flop (q, buffered_clock, data, reset_n);
endmodule
