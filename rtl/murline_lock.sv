// Lock and loss-of-lock flags

module murline_lock (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [3:0] vc,
    input  logic [3:0] vc_sync,
    input  logic       pattern_ok,
    input  logic       locking,
    input  logic       locked,
    input  logic       next_locked,
    input  logic [7:0] lock_count,
    input  logic       lol_clear,
    output logic       lock,
    output logic       lol,
    output logic       lock_done,
    output logic       timeout,
    output logic       lost_window,
    output logic       lost_pattern,
    output logic       dropped
);

    // Lock-count timeout, in cycles beyond LOCK_COUNT
    localparam int TIMEOUT_MARGIN = 32;

    logic       tracking;
    logic       in_acquisition;
    logic       in_lock_window;
    logic       outside_now;
    logic       lock_clear_n;
    logic       event_clear_n;

    logic [7:0] inside_count;
    logic [8:0] timer;
    logic [1:0] outside_count;
    logic       wrong_last;
    logic       drop_event;
    logic [1:0] event_sync;
    logic       event_taken;
    logic       lol_held;
    logic [1:0] lock_sync;
    logic [1:0] locked_age;

    assign tracking       = locking || locked;
    assign in_acquisition = vc_sync[1] && !vc_sync[2];
    assign in_lock_window = vc_sync[0] && !vc_sync[3];

    // Raw comparator outputs, unsynchronised on purpose: they clear lock and set lol while
    // clk_logic is stopped with the input clock.
    assign outside_now  = !vc[0] || vc[3];
    assign lock_clear_n = reset_n && !outside_now;

    // count cycles inside the acquisition window
    assign lock_done = locking && in_acquisition && ({1'b0, inside_count} + 9'd1 >= {1'b0, lock_count});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            inside_count <= 8'd0;
        else if (!locking || !in_acquisition)
            inside_count <= 8'd0;
        else if (inside_count != 8'hff)
            inside_count <= inside_count + 8'd1;
    end

    // time out a lock count that never completes
    assign timeout = locking && (timer >= {1'b0, lock_count} + TIMEOUT_MARGIN);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            timer <= 9'd0;
        else if (locking)
            timer <= timer + 9'd1;
        else
            timer <= 9'd0;
    end

    // count cycles outside the lock window, and wrong patterns
    assign lost_window  = tracking && !in_lock_window && (outside_count == 2'd3);
    assign lost_pattern = tracking && !pattern_ok && wrong_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            outside_count <= 2'd0;
            wrong_last    <= 1'b0;
        end else begin
            outside_count <= (tracking && !in_lock_window && outside_count != 2'd3) ? outside_count + 2'd1 : 2'd0;
            wrong_last    <= tracking && !pattern_ok;
        end
    end

    // Set lock on entry only and then hold it, so that an asynchronous clear stays latched
    // until the sequencer has counted again.
    always_ff @(posedge clk or negedge lock_clear_n) begin
        if (!lock_clear_n)
            lock <= 1'b0;
        else
            lock <= next_locked && (lock || locking);
    end

    // Catch an excursion while locked with the comparator edge as the clock, because clk_logic
    // may be stopped. The flag sets lol and is cleared once the clocked side has taken it.
    always_ff @(posedge outside_now or negedge event_clear_n) begin
        if (!event_clear_n)
            drop_event <= 1'b0;
        else
            drop_event <= locked;
    end

    assign event_clear_n = reset_n && !event_taken;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            event_sync  <= 2'b0;
            event_taken <= 1'b0;
        end else begin
            event_sync  <= {event_sync[0], drop_event};
            event_taken <= event_sync[1];
        end
    end

    // Send the sequencer back to count whenever lock reads low in lock. This also covers a clear
    // held across the edge that enters lock, which the excursion flag above cannot see.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lock_sync  <= 2'b0;
            locked_age <= 2'd0;
        end else begin
            lock_sync  <= {lock_sync[0], lock};
            locked_age <= !locked ? 2'd0 : (locked_age == 2'd2 ? 2'd2 : locked_age + 2'd1);
        end
    end

    assign dropped = locked && (locked_age == 2'd2) && !lock_sync[1];

    // sticky loss of lock
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            lol_held <= 1'b0;
        else if (event_sync[1] || (locked && (lost_window || lost_pattern)))
            lol_held <= 1'b1;
        else if (lol_clear)
            lol_held <= 1'b0;
    end

    assign lol = lol_held || drop_event;

endmodule
