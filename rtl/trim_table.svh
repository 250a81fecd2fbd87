// Pump trim table reset values, written by model/trim_table.py from the model
// parameters of tt, ss_hot, ss_cold, ff_cold and the loop gain table; do not edit
localparam logic [31:0] TRIM_TABLE_RESET = {
    4'd5,  // band 7
    4'd5,  // band 6
    4'd5,  // band 5
    4'd6,  // band 4
    4'd7,  // band 3
    4'd7,  // band 2
    4'd8,  // band 1
    4'd10   // band 0
};
