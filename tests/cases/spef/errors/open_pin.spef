*SPEF "IEEE 1481-1998"
*DESIGN "errors"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 45
*CONN
*I drv:X O
*I fa:CLK I *L 0
*I fb:CLK I *L 0
*CAP
1 clk:1 10
2 fa:CLK 20
3 drv:X fb:CLK 10
4 fb:CLK 5
*RES
1 drv:X clk:1 100
2 clk:1 fa:CLK 200
*END
