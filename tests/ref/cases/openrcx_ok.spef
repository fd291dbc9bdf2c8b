*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "written by hand"
*VENDOR "wuwiredelay"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// name map and ports as openrcx writes them
*NAME_MAP
*1 clk_in
*2 clk[3]
*3 core/buf
*4 core/f7
*5 data

*PORTS
*1 I

*D_NET *1 0.0021
*CONN
*P *1 I *C 0.0 10.5
*I *3:A I *C 5.2 10.5 *L 0.0024 *D sky130_fd_sc_hd__clkbuf_8
*N *1:1 *C 2.6 10.5
*CAP
1 *1:1 0.0015
2 *5:4 *1:1 0.0006
*RES
1 *1 *1:1 0.012
2 *1:1 *3:A 0.0085
*END

*D_NET *2 0.00335
*CONN
*I *3:X O *C 6.0 10.5 *D sky130_fd_sc_hd__clkbuf_8
*I *4:CLK I *C 9.1 2.3 *L 0.0019 *S 0.01 0.02 *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 *2:1 0.0012
2 *4:CLK 0.0008
3 *3:X *2:1 0.0004
4 *5:2 *2:1 0.00035
5 *2:1 *5:3 0.0002
*RES
1 *3:X *2:1 0.0215
2 *2:1 *4:CLK 0.0307
*END
