// Pump trim table reset values, written by model/trim_table.py from the typical-corner
// model (model bench at tt, schematic); do not edit
localparam logic [31:0] TRIM_TABLE_RESET = {
    4'd4,  // band 7
    4'd4,  // band 6
    4'd4,  // band 5
    4'd4,  // band 4
    4'd4,  // band 3
    4'd4,  // band 2
    4'd4,  // band 1
    4'd4   // band 0
};
