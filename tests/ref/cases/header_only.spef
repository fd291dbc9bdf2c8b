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

