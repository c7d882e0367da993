// Test inputs shared by the integration tests

// Each test crate takes only some of these
#![allow(dead_code)]

/// Two sections of 1 kohm and 10 fF; the far sink's 10 fF holds olva_inv_svt's 3.78097 fF pin.
pub const LADDER: &str = "\
*SPEF \"IEEE 1481-1998\"
*DESIGN \"ladder\"
*DATE \"\"
*VENDOR \"OLVA\"
*PROGRAM \"test\"
*VERSION \"0\"
*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET ladder 16.21903
*CONN
*I drv:Y O *D olva_inv_svt
*I s1:A I *D olva_inv_svt
*CAP
1 ladder:1 10
2 s1:A 6.21903
*RES
1 drv:Y ladder:1 1
2 ladder:1 s1:A 1
*END
";

/// Rows of a CSV text by column name.
pub fn csv_rows(text: &str) -> Vec<std::collections::HashMap<String, String>> {
    let mut lines = text.lines();
    let header: Vec<&str> = lines.next().expect("header").split(',').collect();
    lines
        .map(|line| {
            header
                .iter()
                .map(|name| name.to_string())
                .zip(line.split(',').map(str::to_string))
                .collect()
        })
        .collect()
}
