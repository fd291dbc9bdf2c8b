*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DATE ""
*VENDOR "wuwiredelay"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 50
*CONN
*I drv:X O *D sky130_fd_sc_hd__clkbuf_8
*I f1:CLK I *L 1.9 *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 clk:1 20
1 f1:CLK 30
*RES
1 drv:X clk:1 100
2 clk:1 f1:CLK 200
*END
