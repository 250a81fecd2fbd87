// Start-up sequencer

module murline_sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       manual_band,
    input  logic       restart,
    input  logic       search_preset,
    input  logic       search_hit,
    input  logic       search_fail,
    input  logic       lock_done,
    input  logic       timeout,
    input  logic       lost_window,
    input  logic       lost_pattern,
    input  logic       dropped,
    output logic       search_start,
    output logic       search_abort,
    output logic       preset,
    output logic       pfd_en,
    output logic       locking,
    output logic       locked,
    output logic       next_locked,
    output logic       failed,
    output logic       busy
);

    localparam int RETRY_CYCLES = 256;

    typedef enum logic [2:0] {IDLE, START, SEARCH, MANUAL, WAIT_RETRY, LOCKING, LOCKED} state_t;

    state_t     state;
    state_t     next_state;
    logic [8:0] count;
    logic       lost;

    assign lost = lost_window || lost_pattern || timeout;

    assign search_start = (state == START) && (next_state == SEARCH);
    assign search_abort = (state == SEARCH) && (next_state != SEARCH) && !search_hit && !search_fail;

    // drive the loop
    always_comb begin
        case (state)
            SEARCH: begin
                preset = search_preset;
                pfd_en = !search_preset;
            end
            LOCKING, LOCKED: begin
                preset = 1'b0;
                pfd_en = 1'b1;
            end
            default: begin
                preset = 1'b1;
                pfd_en = 1'b0;
            end
        endcase
    end

    assign locking = (state == LOCKING);
    assign locked  = (state == LOCKED);
    assign busy    = (state == START) || (state == SEARCH) || (state == MANUAL) || (state == LOCKING);

    // choose the next state
    always_comb begin
        next_state = state;
        if (!enable) begin
            next_state = IDLE;
        end else if (restart) begin
            next_state = START;
        end else begin
            case (state)
                IDLE:       next_state = START;
                START: begin
                    if (manual_band)
                        next_state = MANUAL;
                    else
                        next_state = SEARCH;
                end
                MANUAL:     if (count == 9'd1) next_state = LOCKING;
                SEARCH: begin
                    if (manual_band)
                        next_state = START;
                    else if (search_hit)
                        next_state = LOCKING;
                    else if (search_fail)
                        next_state = WAIT_RETRY;
                end
                WAIT_RETRY: if (count == 9'(RETRY_CYCLES - 1)) next_state = START;
                LOCKING: begin
                    if (lost)
                        next_state = START;
                    else if (lock_done)
                        next_state = LOCKED;
                end
                LOCKED: begin
                    if (lost)
                        next_state = START;
                    else if (dropped)
                        next_state = LOCKING;
                end
                default:    next_state = START;
            endcase
        end
    end

    assign next_locked = (next_state == LOCKED);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= START;
            count  <= 9'd0;
            failed <= 1'b0;
        end else begin
            state <= next_state;
            count <= (next_state == state) ? count + 9'd1 : 9'd0;

            // flag a failed search until a hit or a restart
            if (restart || (state == SEARCH && search_hit))
                failed <= 1'b0;
            else if (state == SEARCH && search_fail)
                failed <= 1'b1;
        end
    end

endmodule
