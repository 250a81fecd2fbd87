// Harmonic-lock guard

module murline_guard (
    input  logic [7:0] ph_sync,
    output logic       pattern_ok,
    output logic       pattern_harmonic,
    output logic       pattern_static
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

    // One run holds every one, so its length is the count of ones
    assign pattern_ok       = (runs == 4'd1) && (ones >= 4'd3) && (ones <= 4'd5);
    assign pattern_harmonic = (runs >= 4'd2);

    // All ones and all zeros have no 0-to-1 step around the ring, so they count no run. Either
    // is a line that passes no edges, which the search reads as too slow.
    assign pattern_static   = (runs == 4'd0);

endmodule
