// murline logic top

module murline_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic [7:0] ph_s,
    input  logic [3:0] vc,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic       preset,
    output logic       pfd_en,
    output logic       fallback,
    output logic       lock,
    output logic       lol
);

    `include "trim_table.svh"

    logic            reset_n;
    logic [3:0]      vc_sync;
    logic [7:0]      ph_sync;
    logic            pattern_ok;
    logic            pattern_harmonic;
    logic            pattern_static;

    logic            enable;
    logic            fallback_bit;
    logic            manual_band;
    logic            manual_trim;
    logic            restart;
    logic [2:0]      band_manual;
    logic [3:0]      trim_manual;
    logic [7:0][3:0] trim_table;
    logic [7:0]      lock_count;
    logic [7:0]      settle;
    logic            lol_clear;

    logic            search_start;
    logic            search_abort;
    logic [2:0]      search_band;
    logic            search_preset;
    logic            search_active;
    logic            search_hit;
    logic            search_fail;
    logic            wrong_pattern;

    logic            preset_next;
    logic            pfd_en_next;
    logic            locking;
    logic            locked;
    logic            next_locked;
    logic            failed;
    logic            busy;

    logic            lock_done;
    logic            timeout;
    logic            lost_window;
    logic            lost_pattern;
    logic            dropped;

    logic [2:0]      band_next;
    logic [3:0]      trim_next;

    murline_sync u_sync (
        .clk     (clk),
        .rst_n   (rst_n),
        .vc      (vc),
        .ph_s    (ph_s),
        .reset_n (reset_n),
        .vc_sync (vc_sync),
        .ph_sync (ph_sync)
    );

    murline_guard u_guard (
        .ph_sync          (ph_sync),
        .pattern_ok       (pattern_ok),
        .pattern_harmonic (pattern_harmonic),
        .pattern_static   (pattern_static)
    );

    murline_regs u_regs (
        .clk          (clk),
        .reset_n      (reset_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_we       (reg_we),
        .reg_rdata    (reg_rdata),
        .band         (band),
        .trim         (trim),
        .lock         (lock),
        .lol          (lol),
        .search_fail  (failed),
        .busy         (busy),
        .harmonic_set (wrong_pattern || lost_pattern),
        .enable       (enable),
        .fallback     (fallback_bit),
        .manual_band  (manual_band),
        .manual_trim  (manual_trim),
        .restart      (restart),
        .band_manual  (band_manual),
        .trim_manual  (trim_manual),
        .trim_table   (trim_table),
        .lock_count   (lock_count),
        .settle       (settle),
        .lol_clear    (lol_clear)
    );

    murline_search u_search (
        .clk              (clk),
        .reset_n          (reset_n),
        .start            (search_start),
        .abort            (search_abort),
        .settle           (settle),
        .vc_sync          (vc_sync),
        .pattern_ok       (pattern_ok),
        .pattern_harmonic (pattern_harmonic),
        .pattern_static   (pattern_static),
        .band             (search_band),
        .preset           (search_preset),
        .active           (search_active),
        .hit              (search_hit),
        .fail             (search_fail),
        .wrong_pattern    (wrong_pattern)
    );

    murline_sequencer u_sequencer (
        .clk           (clk),
        .reset_n       (reset_n),
        .enable        (enable),
        .manual_band   (manual_band),
        .restart       (restart),
        .search_preset (search_preset),
        .search_hit    (search_hit),
        .search_fail   (search_fail),
        .lock_done     (lock_done),
        .timeout       (timeout),
        .lost_window   (lost_window),
        .lost_pattern  (lost_pattern),
        .dropped       (dropped),
        .search_start  (search_start),
        .search_abort  (search_abort),
        .preset        (preset_next),
        .pfd_en        (pfd_en_next),
        .locking       (locking),
        .locked        (locked),
        .next_locked   (next_locked),
        .failed        (failed),
        .busy          (busy)
    );

    murline_lock u_lock (
        .clk          (clk),
        .reset_n      (reset_n),
        .vc           (vc),
        .vc_sync      (vc_sync),
        .pattern_ok   (pattern_ok),
        .locking      (locking),
        .locked       (locked),
        .next_locked  (next_locked),
        .lock_count   (lock_count),
        .lol_clear    (lol_clear),
        .lock         (lock),
        .lol          (lol),
        .lock_done    (lock_done),
        .timeout      (timeout),
        .lost_window  (lost_window),
        .lost_pattern (lost_pattern),
        .dropped      (dropped)
    );

    // pick band and trim
    assign band_next = manual_band ? band_manual : search_band;

    murline_trim u_trim (
        .band        (band_next),
        .manual_trim (manual_trim),
        .trim_manual (trim_manual),
        .trim_table  (trim_table),
        .trim        (trim_next)
    );

    // Register every output to the analog side, so that no decode glitch reaches the
    // level shifters.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band     <= 3'd4;
            trim     <= TRIM_TABLE_RESET[19:16];
            preset   <= 1'b1;
            pfd_en   <= 1'b0;
            fallback <= 1'b0;
        end else begin
            band     <= band_next;
            trim     <= trim_next;
            preset   <= preset_next;
            pfd_en   <= pfd_en_next;
            fallback <= fallback_bit;
        end
    end

endmodule
