*SPEF "IEEE 1481-1998"
*DESIGN "wire_case"
*DATE "written for the katrace tests"
*VENDOR "katrace"
*PROGRAM "katrace tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 carry
*2 sum
*3 u1
*4 u2
*5 u3

*D_NET *1 12.5
*CONN
*I *3:COUT O *D sky130_fd_sc_hd__fa_1
*I *4:CIN I *D sky130_fd_sc_hd__fa_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 4.0
2 *1:2 3.0
3 *4:CIN 1.5
4 *1:3 2.0
5 *1:3 *2:1 2.0
*RES
1 *3:COUT *1:1 0.05
2 *1:1 *1:2 0.1
3 *1:2 *4:CIN 0.02
4 *1:1 *1:3 0.2
5 *1:3 *5:A 0.01
*END

*D_NET *2 3.0
*CONN
*I *4:SUM O *D sky130_fd_sc_hd__fa_1
*I *5:B I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:1 3.0
*RES
1 *4:SUM *2:1 0.1
2 *2:1 *5:B 0.1
*END
