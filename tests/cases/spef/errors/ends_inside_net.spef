*SPEF "IEEE 1481-1998"
*DESIGN "errors"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 50
*CONN
*I drv:X O
*I f1:CLK I *L 1.8
*CAP
1 f1:CLK 20
*RES
1 drv:X clk:1 100
