// Pump trim

module murline_trim (
    input  logic [2:0]      band,
    input  logic            manual_trim,
    input  logic [3:0]      trim_manual,
    input  logic [7:0][3:0] trim_table,
    output logic [3:0]      trim
);

    assign trim = manual_trim ? trim_manual : trim_table[band];

endmodule
