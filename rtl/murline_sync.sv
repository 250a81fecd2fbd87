// Reset and input synchronisers

module murline_sync (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] vc,
    input  logic [7:0] ph_s,
    output logic       reset_n,
    output logic [3:0] vc_sync,
    output logic [7:0] ph_sync
);

    logic       reset_meta;
    logic [3:0] vc_meta;

    // release reset on a clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // two flops on the window comparators
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            vc_meta <= 4'b0;
            vc_sync <= 4'b0;
        end else begin
            vc_meta <= vc;
            vc_sync <= vc_meta;
        end
    end

    // The samplers beside the converters are the first stage of this synchroniser.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            ph_sync <= 8'b0;
        else
            ph_sync <= ph_s;
    end

endmodule
