*SPEF "IEEE 1481-1998"
*DESIGN "source_at_total_cap"
*DATE ""
*VENDOR "OLVA"
*PROGRAM "test"
*VERSION "0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Written by the_shielded_case_file_is_its_writers_output in tests/driver_model.rs, the
// second review's case 2; set OLVA_WRITE_CASES=1 to renew it

*PORTS
far O

*D_NET source_at_total_cap 8
*CONN
*I drv:Y O *D olva_inv_svt
*P far O *L 8
*CAP
1 drv:Y 8
*RES
1 drv:Y far 15000
*END
