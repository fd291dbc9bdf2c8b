*SPEF "ieee 1481-1999"
*DESIGN "gated"
*DATE "11:11:11 Fri 11 11, 1111"
*VENDOR "wuwiredelay"
*PROGRAM "hand-written case"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 clknet_0_clk
*3 clknet_1_0__leaf_clk
*10 root_buf
*11 leaf_buf
*12 _101_
*13 _102_
*14 _103_

*PORTS
clk I

*D_NET *1 0.00221
*CONN
*P clk I *C 0.0 52.0
*I *10:A I *C 10.1 52.3 *L 0.002352 *D sky130_fd_sc_hd__clkbuf_8
*CAP
1 clk 0.00061
2 *1:1 0.00092
3 *10:A 0.00048
4 *1:1 *2:2 0.0002
*RES
1 clk *1:1 4.21
2 *1:1 *10:A 11.6
*END

*D_NET *2 0.00412
*CONN
*I *10:X O *C 12.9 52.1 *D sky130_fd_sc_hd__clkbuf_8
*I *11:A I *C 40.2 30.0 *L 0.002352 *D sky130_fd_sc_hd__clkbuf_8
*N *2:1 *C 20.0 52.1
*N *2:2 *C 30.0 40.0
*CAP
1 *10:X 0.00031
2 *2:1 0.00105
3 *2:2 0.00117
4 *11:A 0.00039
5 *1:1 *2:2 0.0002
6 *2:1 *3:4 0.0001
*RES
1 *10:X *2:1 7.4
2 *2:1 *2:2 15.87
3 *2:2 *11:A 9.02
*END

*D_NET *3 0.00535
*CONN
*I *11:X O *D sky130_fd_sc_hd__clkbuf_8
*I *12:CLK I *L 0.001770 *D sky130_fd_sc_hd__dfrtp_4
*I *13:CLK I *L 0.001770 *D sky130_fd_sc_hd__dfrtp_4
*I *14:CLK I *L 0.001770 *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 *11:X 0.00028
2 *3:1 0.00087
3 *3:2 0.00064
4 *3:3 0.00071
5 *3:4 0.00059
6 *12:CLK 0.00052
7 *13:CLK 0.00055
8 *14:CLK 0.00049
9 *2:1 *3:4 0.0001
10 *3:4 *14:D 0.0003
*RES
1 *11:X *3:1 3.3
2 *3:1 *3:2 8.7
3 *3:2 *12:CLK 6.1
4 *3:2 *3:3 9.9
5 *3:3 *13:CLK 5.4
6 *3:1 *3:4 12.2
7 *3:4 *14:CLK 4.8
*END
