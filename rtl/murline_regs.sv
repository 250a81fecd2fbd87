// Register block

module murline_regs (
    input  logic            clk,
    input  logic            reset_n,
    input  logic [3:0]      reg_addr,
    input  logic [7:0]      reg_wdata,
    input  logic            reg_we,
    output logic [7:0]      reg_rdata,

    input  logic [2:0]      band,
    input  logic [3:0]      trim,
    input  logic            lock,
    input  logic            lol,
    input  logic            search_fail,
    input  logic            busy,
    input  logic            harmonic_set,

    output logic            enable,
    output logic            fallback,
    output logic            manual_band,
    output logic            manual_trim,
    output logic            restart,
    output logic [2:0]      band_manual,
    output logic [3:0]      trim_manual,
    output logic [7:0][3:0] trim_table,
    output logic [7:0]      lock_count,
    output logic [7:0]      settle,
    output logic            lol_clear
);

    `include "trim_table.svh"

    localparam logic [3:0] ADDR_CTRL       = 4'd0;
    localparam logic [3:0] ADDR_BAND       = 4'd1;
    localparam logic [3:0] ADDR_TRIM       = 4'd2;
    localparam logic [3:0] ADDR_STATUS     = 4'd3;
    localparam logic [3:0] ADDR_TABLE      = 4'd4;
    localparam logic [3:0] ADDR_LOCK_COUNT = 4'd12;
    localparam logic [3:0] ADDR_SETTLE     = 4'd13;

    localparam logic [7:0] LOCK_COUNT_MIN = 8'd1;
    localparam logic [7:0] SETTLE_MIN     = 8'd3;

    logic harmonic;
    logic write_status;

    assign write_status = reg_we && (reg_addr == ADDR_STATUS);
    assign lol_clear    = write_status && reg_wdata[1];

    // write the registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable      <= 1'b1;
            fallback    <= 1'b0;
            manual_band <= 1'b0;
            manual_trim <= 1'b0;
            restart     <= 1'b0;
            band_manual <= 3'd0;
            trim_manual <= 4'd0;
            trim_table  <= TRIM_TABLE_RESET;
            lock_count  <= 8'd16;
            settle      <= 8'd4;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable      <= reg_wdata[0];
                        fallback    <= reg_wdata[1];
                        manual_band <= reg_wdata[2];
                        manual_trim <= reg_wdata[3];
                        restart     <= reg_wdata[4];
                    end
                    ADDR_BAND:       band_manual <= reg_wdata[2:0];
                    ADDR_TRIM:       trim_manual <= reg_wdata[3:0];
                    ADDR_LOCK_COUNT: lock_count  <= (reg_wdata < LOCK_COUNT_MIN) ? LOCK_COUNT_MIN : reg_wdata;
                    ADDR_SETTLE:     settle      <= (reg_wdata < SETTLE_MIN) ? SETTLE_MIN : reg_wdata;
                    default: begin
                        if (reg_addr >= ADDR_TABLE && reg_addr < ADDR_LOCK_COUNT)
                            trim_table[3'(reg_addr - ADDR_TABLE)] <= reg_wdata[3:0];
                    end
                endcase
            end
        end
    end

    // sticky harmonic flag, write 1 to clear
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            harmonic <= 1'b0;
        else if (harmonic_set)
            harmonic <= 1'b1;
        else if (write_status && reg_wdata[3])
            harmonic <= 1'b0;
    end

    // read back
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:       reg_rdata = {4'b0, manual_trim, manual_band, fallback, enable};
            ADDR_BAND:       reg_rdata = {5'b0, band};
            ADDR_TRIM:       reg_rdata = {4'b0, trim};
            ADDR_STATUS:     reg_rdata = {3'b0, busy, harmonic, search_fail, lol, lock};
            ADDR_LOCK_COUNT: reg_rdata = lock_count;
            ADDR_SETTLE:     reg_rdata = settle;
            4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11:
                             reg_rdata = {4'b0, trim_table[3'(reg_addr - ADDR_TABLE)]};
            default:         reg_rdata = 8'b0;
        endcase
    end

endmodule
