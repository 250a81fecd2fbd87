// Harmonic-lock guard

module murline_guard (
    input  logic [7:0] ph_sync,
    output logic       pattern_ok,
    output logic       pattern_harmonic
);

    logic [3:0] runs;
    logic [3:0] ones;

    // count runs of ones around the ring
    always_comb begin
        runs = 4'd0;
        ones = 4'd0;
        for (int k = 0; k < 8; k++) begin
            ones = ones + {3'b0, ph_sync[k]};
            if (ph_sync[k] && !ph_sync[(k + 7) % 8])
                runs = runs + 4'd1;
        end
    end

    // One run holds every one, so its length is the count of ones. All ones is a run of eight.
    assign pattern_ok   = (runs == 4'd1) && (ones >= 4'd3) && (ones <= 4'd5);
    assign pattern_harmonic = (runs >= 4'd2);

endmodule
