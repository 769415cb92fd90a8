`timescale 1ns / 1ps

// APB3 register block. It holds control, N.F, the reach register and the
// per-band icode table, and collects the status flags, which are sticky and
// cleared by writing one except locked, the state and the live track_end
// level. Writes are taken in every state. A write that is not taken (N.F out
// of range, a read-only or unmapped address) leaves every register as it was
// and answers with pslverr.

module clamod_regs #(
    parameter logic [63:0] ICODE_RESET = {16{4'd2}},
    parameter logic [7:0]  REACH_RESET = 8'd6
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Control
    output logic        enable,
    output logic        band_override,
    output logic [3:0]  band_value,
    output logic        lms_enable,
    output logic        gain_override,
    output logic [15:0] override_gain,
    output logic [20:0] nf,
    output logic        nf_write,
    output logic [7:0]  reach,
    output logic [3:0]  icode,
    output logic        irq,

    // Status
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        band_fail,
    input  logic        cal_fail,
    input  logic        monitor_error,
    input  logic        track_end,
    input  logic [15:0] window_count,
    input  logic [15:0] window_target,
    input  logic [15:0] sign_balance,

    // Readback from div_clk
    input  logic [15:0] snapshot_gain,
    input  logic [4:0]  snapshot_bleed,
    input  logic        snapshot_ack,
    output logic        snapshot_request
);

    localparam logic [5:0] CTRL         = 6'h0;
    localparam logic [5:0] NF           = 6'h1;
    localparam logic [5:0] STATUS       = 6'h2;
    localparam logic [5:0] BAND         = 6'h3;
    localparam logic [5:0] GAIN         = 6'h4;
    localparam logic [5:0] BLEED        = 6'h5;
    localparam logic [5:0] REACH        = 6'h6;
    localparam logic [5:0] ICODE_LO     = 6'h7;
    localparam logic [5:0] ICODE_HI     = 6'h8;
    localparam logic [5:0] MON_COUNT    = 6'h9;
    localparam logic [5:0] MON_TARGET   = 6'hA;
    localparam logic [5:0] SIGN_BALANCE = 6'hB;

    localparam logic [2:0] ACQUIRE_STATE = 3'd3;
    localparam logic [2:0] TRACK_STATE   = 3'd4;
    localparam logic [2:0] LOCKED_STATE  = 3'd5;

    localparam logic [20:0] NF_RESET   = 21'd20 << 16;
    localparam logic [15:0] GAIN_RESET = 16'd80 << 8;

    logic [5:0] index;
    logic       mapped;
    logic       access;
    logic       write;

    assign index  = paddr[7:2];
    assign mapped = paddr[1:0] == 2'b00 && index <= SIGN_BALANCE;
    assign access = psel && penable;
    assign write  = access && pwrite;

    // Write checks
    logic read_only;
    logic nf_in_range;
    logic bad_value;
    logic taken;

    assign read_only = index == BAND || index == BLEED || index == MON_COUNT
                    || index == MON_TARGET || index == SIGN_BALANCE;
    assign nf_in_range = (pwdata[20:16] >= 5'd18 && pwdata[20:16] <= 5'd21)
                      || (pwdata[20:16] == 5'd22 && pwdata[15:0] == 16'd0);
    assign bad_value = write && mapped && index == NF && !nf_in_range;
    assign taken     = write && mapped && !read_only && !bad_value;

    assign pready  = 1'b1;
    assign pslverr = access && (!mapped || (pwrite && read_only) || bad_value);

    assign nf_write = taken && index == NF;

    // cal_fail is a level from div_clk and takes two flops
    logic cal_fail_meta;
    logic cal_fail_sync;

    // track_end comes from the tracking cell's comparator, asynchronous to
    // ref_clk. We ignore it while hold is on (OFF, BIAS, SEARCH), because an
    // N.F write restarts from BIAS with the tracking voltage wherever the lock
    // left it, and in OFF the cell has no bias.
    logic track_end_meta;
    logic track_end_sync;
    logic tracking_free;
    logic track_end_live;

    assign tracking_free  = state == ACQUIRE_STATE || state == TRACK_STATE || state == LOCKED_STATE;
    assign track_end_live = track_end_sync && tracking_free;

    logic snapshot_ack_meta;
    logic snapshot_ack_sync;
    logic [15:0] gain_in_use;
    logic [4:0]  bleed_in_use;

    // Sticky flags, set wins over a clear in the same cycle
    logic lock_lost_flag;
    logic band_fail_flag;
    logic cal_fail_flag;
    logic monitor_error_flag;
    logic bad_nf_flag;
    logic bad_band_flag;
    logic track_end_flag;
    logic irq_enable;
    logic [5:0] clear_flags;
    logic       clear_track_end;
    logic       band_change;

    assign clear_flags     = (taken && index == STATUS) ? pwdata[6:1] : 6'd0;
    assign clear_track_end = taken && index == STATUS && pwdata[11];
    assign band_change = taken && index == CTRL && state != 3'd0 && pwdata[0]
                      && pwdata[5:1] != {band_value, band_override};

    logic [63:0] icode_table;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable             <= 1'b0;
            band_override      <= 1'b0;
            band_value         <= '0;
            lms_enable         <= 1'b1;
            gain_override      <= 1'b0;
            irq_enable         <= 1'b0;
            nf                 <= NF_RESET;
            override_gain      <= GAIN_RESET;
            reach              <= REACH_RESET;
            icode_table        <= ICODE_RESET;
            icode              <= ICODE_RESET[35:32];
            lock_lost_flag     <= 1'b0;
            band_fail_flag     <= 1'b0;
            cal_fail_flag      <= 1'b0;
            monitor_error_flag <= 1'b0;
            bad_nf_flag        <= 1'b0;
            bad_band_flag      <= 1'b0;
            track_end_flag     <= 1'b0;
            irq                <= 1'b0;
            cal_fail_meta      <= 1'b0;
            cal_fail_sync      <= 1'b0;
            track_end_meta     <= 1'b0;
            track_end_sync     <= 1'b0;
            snapshot_ack_meta  <= 1'b0;
            snapshot_ack_sync  <= 1'b0;
            snapshot_request   <= 1'b0;
            gain_in_use        <= GAIN_RESET;
            bleed_in_use       <= '0;
        end else begin
            if (taken) begin
                case (index)
                    CTRL: begin
                        enable        <= pwdata[0];
                        band_override <= pwdata[1];
                        band_value    <= pwdata[5:2];
                        lms_enable    <= pwdata[6];
                        gain_override <= pwdata[7];
                        irq_enable    <= pwdata[8];
                    end
                    NF:       nf            <= pwdata[20:0];
                    GAIN:     override_gain <= pwdata[15:0];
                    REACH:    reach         <= pwdata[7:0];
                    ICODE_LO: icode_table[31:0]  <= pwdata;
                    ICODE_HI: icode_table[63:32] <= pwdata;
                    default: ;
                endcase
            end

            icode <= icode_table[{band, 2'b00} +: 4];

            cal_fail_meta <= cal_fail;
            cal_fail_sync <= cal_fail_meta;
            track_end_meta <= track_end;
            track_end_sync <= track_end_meta;

            lock_lost_flag     <= (lock_lost_flag     && !clear_flags[0]) || lock_lost;
            band_fail_flag     <= (band_fail_flag     && !clear_flags[1]) || band_fail;
            cal_fail_flag      <= (cal_fail_flag      && !clear_flags[2]) || cal_fail_sync;
            monitor_error_flag <= (monitor_error_flag && !clear_flags[3]) || monitor_error;
            bad_nf_flag        <= (bad_nf_flag        && !clear_flags[4]) || bad_value;
            bad_band_flag      <= (bad_band_flag      && !clear_flags[5]) || band_change;
            track_end_flag     <= (track_end_flag     && !clear_track_end) || track_end_live;

            irq <= irq_enable && (lock_lost_flag || band_fail_flag || cal_fail_flag
                                  || monitor_error_flag || bad_nf_flag || bad_band_flag
                                  || track_end_flag);

            // Snapshot handshake: take the words once they answer the request
            snapshot_ack_meta <= snapshot_ack;
            snapshot_ack_sync <= snapshot_ack_meta;
            if (snapshot_ack_sync == snapshot_request) begin
                gain_in_use      <= snapshot_gain;
                bleed_in_use     <= snapshot_bleed;
                snapshot_request <= !snapshot_request;
            end
        end
    end

    // Read
    logic [31:0] read_word;

    always_comb begin
        case (index)
            CTRL:         read_word = {23'd0, irq_enable, gain_override, lms_enable, band_value,
                                       band_override, enable};
            NF:           read_word = {11'd0, nf};
            STATUS:       read_word = {19'd0, track_end_live, track_end_flag, state,
                                       1'b0, bad_band_flag, bad_nf_flag,
                                       monitor_error_flag, cal_fail_flag, band_fail_flag,
                                       lock_lost_flag, locked};
            BAND:         read_word = {28'd0, band};
            GAIN:         read_word = {16'd0, gain_in_use};
            BLEED:        read_word = {27'd0, bleed_in_use};
            REACH:        read_word = {24'd0, reach};
            ICODE_LO:     read_word = icode_table[31:0];
            ICODE_HI:     read_word = icode_table[63:32];
            MON_COUNT:    read_word = {16'd0, window_count};
            MON_TARGET:   read_word = {16'd0, window_target};
            SIGN_BALANCE: read_word = {16'd0, sign_balance};
            default:      read_word = 32'd0;
        endcase
    end

    assign prdata = (psel && mapped && !pwrite) ? read_word : 32'd0;

endmodule
