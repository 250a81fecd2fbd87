// Pump trim table reset values
localparam logic [31:0] TRIM_TABLE_RESET = {
    4'd7,  // band 7
    4'd7,  // band 6
    4'd7,  // band 5
    4'd7,  // band 4
    4'd7,  // band 3
    4'd7,  // band 2
    4'd7,  // band 1
    4'd7   // band 0
};
