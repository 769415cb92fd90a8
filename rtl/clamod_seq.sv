`timescale 1ns / 1ps

// Start-up sequencer and band search. After 64 cycles of BIAS with hold on,
// SEARCH takes four binary steps on the band, each a 64-cycle mon_clk count
// against N.F x 4, then counts the band it ended on and the neighbour across
// the target for 128 cycles against N.F x 8 and keeps the nearer. ACQUIRE
// releases hold and starts the MASH, TRACK starts the LMS 128 cycles later,
// and LOCKED follows the lock detector. Every accepted N.F write outside OFF
// starts again from the beginning of BIAS, and a band override read on entry
// to SEARCH replaces the search by eight settle cycles.

module clamod_seq (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        band_override,
    input  logic [3:0]  band_value,
    input  logic [20:0] nf,
    input  logic        nf_write,
    input  logic [7:0]  reach,
    input  logic [11:0] mon_count,
    input  logic        locked,
    output logic [2:0]  state,
    output logic [3:0]  band,
    output logic        bias_en,
    output logic        hold,
    output logic        mash_run,
    output logic        tracking,
    output logic        band_fail
);

    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] BIAS    = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] LOCKED  = 3'd5;

    // Steps 0 to 3 are binary, 4 recounts the band found and 5 its neighbour
    localparam logic [2:0] FIRST_RECOUNT = 3'd4;

    logic [7:0]  timer;
    logic [2:0]  step;
    logic [11:0] start_sample;
    logic        use_override;
    logic [3:0]  first_band;
    logic signed [25:0] first_miss;

    // Count window of the current step
    logic [11:0] count;
    logic [7:0]  count_end;
    logic        count_done;
    logic        fast_coarse;
    logic signed [25:0] miss;
    logic [24:0] miss_size;
    logic [24:0] first_miss_size;
    logic [24:0] reach_limit;

    assign count      = mon_count - start_sample;
    assign count_end  = (step >= FIRST_RECOUNT) ? 8'd135 : 8'd71;
    assign count_done = timer == count_end;

    // N.F x 4 and N.F x 8 in the unit of nf, 2^-16
    assign fast_coarse = {count, 14'd0} > {5'd0, nf};
    assign miss        = $signed({1'b0, count, 13'd0}) - $signed({5'd0, nf});
    assign miss_size   = miss[25] ? 25'(-miss) : miss[24:0];
    assign first_miss_size = first_miss[25] ? 25'(-first_miss) : first_miss[24:0];
    assign reach_limit = {3'd0, 9'(reach) + 9'd1, 13'd0};

    // Chosen band after the recount, and whether its miss lies beyond an end band
    logic [3:0]  chosen_band;
    logic signed [25:0] chosen_miss;
    logic        end_band_only;
    logic        neighbour_nearer;

    assign end_band_only    = (band == 4'd15 && miss > 0) || (band == 4'd0 && miss <= 0);
    assign neighbour_nearer = miss_size < first_miss_size;

    always_comb begin
        if (step == FIRST_RECOUNT || neighbour_nearer) begin
            chosen_band = band;
            chosen_miss = miss;
        end else begin
            chosen_band = first_band;
            chosen_miss = first_miss;
        end
    end

    // band_fail only past an end band's reach by more than one count
    logic beyond_reach;

    assign beyond_reach =
        (chosen_band == 4'd0 && chosen_miss < 0 && 25'(-chosen_miss) > reach_limit) ||
        (chosen_band == 4'd15 && chosen_miss > 0 && chosen_miss[24:0] > reach_limit);

    // Next state
    logic [2:0]  state_next;
    logic [7:0]  timer_next;
    logic [2:0]  step_next;
    logic [3:0]  band_next;
    logic [11:0] start_next;
    logic        use_override_next;
    logic [3:0]  first_band_next;
    logic signed [25:0] first_miss_next;
    logic        band_fail_next;

    logic [1:0]  bit_index;
    logic [3:0]  bit_mask;

    assign bit_index = 2'd3 - step[1:0];
    assign bit_mask  = 4'b0001 << bit_index;

    always_comb begin
        state_next        = state;
        timer_next        = timer + 8'd1;
        step_next         = step;
        band_next         = band;
        start_next        = start_sample;
        use_override_next = use_override;
        first_band_next   = first_band;
        first_miss_next   = first_miss;
        band_fail_next    = 1'b0;

        if (!enable) begin
            state_next = OFF;
            timer_next = '0;
        end else begin
            case (state)
                OFF: begin
                    state_next = BIAS;
                    timer_next = '0;
                end

                BIAS:
                    if (timer == 8'd63) begin
                        state_next = SEARCH;
                        timer_next = '0;
                    end

                SEARCH:
                    if (use_override) begin
                        if (timer == 8'd7) begin
                            state_next = ACQUIRE;
                            timer_next = '0;
                        end
                    end else begin
                        if (timer == 8'd7)
                            start_next = mon_count;
                        if (count_done) begin
                            timer_next = '0;
                            step_next  = step + 3'd1;
                            if (step < FIRST_RECOUNT) begin
                                // Binary step: band 0 is fastest, so a fast count keeps the bit
                                band_next = fast_coarse ? band : band & ~bit_mask;
                                if (step != 3'd3)
                                    band_next = band_next | (bit_mask >> 1);
                            end else if (step == FIRST_RECOUNT && !end_band_only) begin
                                first_band_next = band;
                                first_miss_next = miss;
                                band_next = (miss > 0) ? band + 4'd1 : band - 4'd1;
                            end else begin
                                band_next      = chosen_band;
                                band_fail_next = beyond_reach;
                                state_next     = ACQUIRE;
                            end
                        end
                    end

                ACQUIRE:
                    if (timer == 8'd127) begin
                        state_next = TRACK;
                        timer_next = '0;
                    end

                TRACK:
                    if (locked)
                        state_next = LOCKED;

                LOCKED:
                    if (!locked)
                        state_next = TRACK;

                default: begin
                    state_next = OFF;
                    timer_next = '0;
                end
            endcase

            // vctrl and the tracking voltage sit anywhere after lock or part
            // of a search, so hold gets the same 64 cycles to park them as
            // from cold, to avoid a first count taken while they still move
            if (nf_write && state != OFF) begin
                state_next = BIAS;
                timer_next = '0;
            end

            // Entry to SEARCH
            if (state_next == SEARCH && state != SEARCH) begin
                timer_next        = '0;
                step_next         = '0;
                use_override_next = band_override;
                band_next         = band_override ? band_value : 4'b1000;
            end
        end

        // The timer only runs where it is read
        if (state_next == TRACK || state_next == LOCKED || state_next == OFF)
            timer_next = '0;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            step         <= '0;
            band         <= 4'b1000;
            start_sample <= '0;
            use_override <= 1'b0;
            first_band   <= '0;
            first_miss   <= '0;
            band_fail    <= 1'b0;
            bias_en      <= 1'b0;
            hold         <= 1'b1;
            mash_run     <= 1'b0;
            tracking     <= 1'b0;
        end else begin
            state        <= state_next;
            timer        <= timer_next;
            step         <= step_next;
            band         <= band_next;
            start_sample <= start_next;
            use_override <= use_override_next;
            first_band   <= first_band_next;
            first_miss   <= first_miss_next;
            band_fail    <= band_fail_next;
            bias_en      <= state_next != OFF;
            hold         <= state_next <= SEARCH;
            mash_run     <= state_next >= ACQUIRE;
            tracking     <= state_next == TRACK || state_next == LOCKED;
        end
    end

endmodule
