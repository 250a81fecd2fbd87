// Band search

module murline_search (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       abort,
    input  logic [7:0] settle,
    input  logic [3:0] vc_sync,
    input  logic       pattern_ok,
    input  logic       pattern_harmonic,
    input  logic       pattern_static,
    output logic [2:0] band,
    output logic       preset,
    output logic       active,
    output logic       hit,
    output logic       fail,
    output logic       wrong_pattern
);

    // Outputs are registered at the top and vc takes two flops, so the first synchronised
    // sample after release is seen three cycles after the trial leaves PRESET.
    localparam int SYNC_LATENCY = 3;

    typedef enum logic [1:0] {IDLE, PRESET, WAIT} state_t;

    state_t     state;
    logic [3:0] low;
    logic [3:0] high;
    logic       linear;
    logic [8:0] count;

    logic       below;
    logic       above;
    logic       in_window;
    logic       decide;
    logic       faster;
    logic [3:0] next_low;
    logic [3:0] next_high;

    // read the acquisition window
    assign below  = !vc_sync[1];
    assign above  = vc_sync[2];
    assign in_window = !below && !above;
    // End the wait once the count reaches or passes SETTLE, so a write below the count already
    // reached decides at once instead of waiting for the counter to wrap.
    assign decide = (state == WAIT) && (count >= {1'b0, settle} + SYNC_LATENCY - 1);

    // A harmonic or a line that passes no edges is too slow, and moves the search to faster
    // bands. Any other wrong pattern is a line too short.
    assign faster = below || (in_window && !pattern_ok && !pattern_harmonic && !pattern_static);

    // narrow the approximation
    assign next_low  = faster ? {1'b0, band} + 4'd1 : low;
    assign next_high = faster ? high : {1'b0, band};

    assign preset        = (state == PRESET);
    assign active        = (state != IDLE);
    assign hit           = decide && in_window && pattern_ok;
    assign fail          = decide && !hit && linear && (band == 3'd7);
    assign wrong_pattern = decide && in_window && !pattern_ok;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= IDLE;
            band   <= 3'd4;
            low    <= 4'd0;
            high   <= 4'd8;
            linear <= 1'b0;
            count  <= 9'd0;
        end else if (abort) begin
            state <= IDLE;
        end else if (start) begin
            state  <= PRESET;
            band   <= 3'd4;
            low    <= 4'd0;
            high   <= 4'd8;
            linear <= 1'b0;
            count  <= 9'd0;
        end else begin
            case (state)
                PRESET: begin
                    count <= count + 9'd1;
                    if (count == 9'd1) begin
                        state <= WAIT;
                        count <= 9'd0;
                    end
                end

                WAIT: begin
                    count <= count + 9'd1;
                    if (decide) begin
                        count <= 9'd0;
                        if (hit || fail) begin
                            state <= IDLE;
                        end else if (linear) begin
                            state <= PRESET;
                            band  <= band + 3'd1;
                        end else if (next_low >= next_high) begin
                            state  <= PRESET;
                            linear <= 1'b1;
                            band   <= 3'd0;
                        end else begin
                            state <= PRESET;
                            low   <= next_low;
                            high  <= next_high;
                            band  <= 3'((next_low + next_high) >> 1);
                        end
                    end
                end

                default: count <= 9'd0;
            endcase
        end
    end

endmodule
