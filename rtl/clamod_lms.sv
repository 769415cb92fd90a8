`timescale 1ns / 1ps

// Sign-LMS trim of the DTC gain and the charge-pump bleed. Each div_clk
// cycle the early sign of one reference edge is paired with the residue that
// the DTC code of that edge was made from, the gain moves by the residue's
// offset from its mean in the direction of the sign, and the bleed integrator
// steps towards early/late balance. cal_fail is raised once either has sat at
// a bound for 1024 updates in a row, or once the gain wanders by more than a
// code over eight monitor reads after it has settled.
//
// The run and override levels from ref_clk take two flops each. The override
// gain is a quasi-static word that takes two flops a bit and is used only once
// two samples in a row agree, so a word caught mid-change is never applied.
// Gain and bleed go back to ref_clk by a toggle handshake, in which each new
// request copies them into snapshot registers that hold still until the next
// request, and the acknowledge toggles back. The monitor's reads arrive as a
// toggle too.

module clamod_lms (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [16:0] residue,
    input  logic        run,
    input  logic        override,
    input  logic [15:0] override_gain,
    input  logic        snapshot_request,
    input  logic        monitor_read,
    output logic [15:0] gain,
    output logic [4:0]  bleed,
    output logic        cal_fail,
    output logic [15:0] snapshot_gain,
    output logic [4:0]  snapshot_bleed,
    output logic        snapshot_ack
);

    // Gain in 8.8 codes a period with 12 more fraction bits, bounds 32 and 160
    localparam logic [27:0] GAIN_RESET = 28'd80 << 20;
    localparam logic [27:0] GAIN_LOW   = 28'd32 << 20;
    localparam logic [27:0] GAIN_HIGH  = 28'd160 << 20;

    // Bleed in DAC steps with 7 fraction bits, sign-magnitude DAC of +-15
    localparam logic signed [12:0] BLEED_LOW  = -13'sd1920;
    localparam logic signed [12:0] BLEED_HIGH = 13'sd1920;

    localparam logic [16:0] RESIDUE_MEAN = 17'h10000;

    // A coefficient within a code a period, or a DAC step, of its bound counts
    // as at it. A gain that the LMS drives into a bound dithers just inside it,
    // which an exact compare would take for a release.
    localparam logic [27:0]        GAIN_NEAR  = 28'd1 << 20;
    localparam logic signed [12:0] BLEED_NEAR = 13'sd128;

    // We step the gain by (residue - 1) x 2^-20 codes a period a sign (mu),
    // 1/48 code on average and 1/16 at most, so a step is at most 0.17% of
    // the lowest gain, far below the 1% residual. The first 127 updates take
    // sixteen times that (see the gear below). The bleed steps 1/128 of a
    // DAC step a sign (nu), so a 25 ps offset (six steps of about 4 ps) is
    // taken out in about 800 updates.

    // Early sign of ref edge k: the first flop takes it at div_clk edge k+1,
    // which in lock is at least 10 ns after it settled and 3 ns before it
    // moves again. The second flop covers acquisition, when fb and ref are
    // not yet aligned.
    logic early_sample;
    logic early_sync;

    // The DTC code of edge k was made from the residue of MASH step k-3, and
    // the sign is used at edge k+3, so the residue waits five stages. The
    // step of each update is formed one stage ahead, from stage 3.
    logic [4:0][16:0] residue_delay;

    // Crossings from ref_clk
    logic        run_meta, run_sync;
    logic        override_meta, override_sync;
    logic [15:0] override_meta_word, override_sync_word, override_last_word;
    logic [15:0] override_taken;
    logic        request_meta, request_sync;
    logic        read_meta, read_sync, read_seen;

    // Coefficients
    logic [27:0]        gain_acc;
    logic signed [12:0] bleed_acc;
    logic [10:0]        bound_updates;

    logic               update;
    logic [6:0]         gear_updates;
    logic [6:0]         gear_next;
    logic signed [17:0] offset_next;
    logic signed [21:0] size_next;
    logic signed [21:0] step_next;
    logic signed [21:0] step;
    logic [27:0]        gain_sum;
    logic [27:0]        gain_next;
    logic signed [12:0] bleed_sum;
    logic signed [12:0] bleed_next;
    logic               at_bound;

    assign update = run_sync && !override_sync;

    always_comb begin
        if (!run_sync)
            gear_next = '0;
        else if (update && gear_updates != 7'h7F)
            gear_next = gear_updates + 7'd1;
        else
            gear_next = gear_updates;
    end

    // The step register holds the signed step of the next update, made from
    // the sign and residue that reach early_sync and residue_delay[4] at the
    // same edge, so the gain add starts from two registers.
    assign offset_next = $signed({1'b0, residue_delay[3]}) - $signed({1'b0, RESIDUE_MEAN});

    // The first 127 updates after the LMS starts take sixteen times the step,
    // because the gain must travel from its reset 80 to between 36 and 130
    // within the cold start's time. A longer or coarser gear left the gain too
    // noisy to hold 100 ppm in the model's cold starts at ss.
    assign size_next = gear_next != 7'h7F ? {offset_next, 4'b0000} : {{4{offset_next[17]}}, offset_next};

    // Early with a residue above its mean means the DTC gave too little delay
    assign step_next = early_sample ? size_next : -size_next;

    // The clamp compares the registered gain, beside the add rather than after
    // it, so a sum past a bound stands for one update before it is pulled
    // back. A step is at most a code, so the gain strays at most a code past a
    // bound and never leaves 28 unsigned bits.
    assign gain_sum  = gain_acc + 28'($signed(step));
    assign gain_next = (gain_acc < GAIN_LOW) ? GAIN_LOW : (gain_acc > GAIN_HIGH) ? GAIN_HIGH : gain_sum;

    // Bleed sourced into vctrl (bleed[4] low) makes fb early, so an early sign
    // steps it towards sinking.
    assign bleed_sum  = early_sync ? bleed_acc - 13'sd1 : bleed_acc + 13'sd1;
    assign bleed_next = (bleed_sum < BLEED_LOW) ? BLEED_LOW
                      : (bleed_sum > BLEED_HIGH) ? BLEED_HIGH : bleed_sum;

    // The bound compares read the registered coefficients, so the count runs
    // one update behind the clamp, which a 1024-update count does not mind.
    assign at_bound = gain_acc <= GAIN_LOW + GAIN_NEAR || gain_acc >= GAIN_HIGH - GAIN_NEAR
                   || bleed_acc <= BLEED_LOW + BLEED_NEAR || bleed_acc >= BLEED_HIGH - BLEED_NEAR;

    // The bleed word leaves through a register, so the DAC never sees the
    // rounding and negation settle.
    logic signed [12:0] bleed_rounded;
    logic [3:0]         bleed_size;

    assign bleed_rounded = (bleed_acc + 13'sd64) >>> 7;
    assign bleed_size    = bleed_rounded[12] ? 4'(-bleed_rounded) : bleed_rounded[3:0];

    // Gain wander. The gain is sampled at each monitor read while the LMS
    // runs. A converging gain moves one way for a thousand updates, so the
    // test is armed only after REVERSALS changes of direction between reads,
    // and a sign that carries nothing reverses at once. Once armed, any two of
    // the last eight armed samples more than a code apart raise cal_fail,
    // which holds until the LMS stops, as on every N.F write.
    localparam logic [2:0]         REVERSALS    = 3'd4;
    localparam logic signed [16:0] WANDER_LIMIT = 17'sd256;

    logic               read_event;
    logic [15:0]        read_sample;
    logic [6:0][15:0]   read_gains;
    logic [6:0]         read_armed;
    logic               read_taken;
    logic               moved;
    logic               rising;
    logic               up;
    logic               down;
    logic               reversal;
    logic [2:0]         reversals;
    logic [2:0]         reversals_next;
    logic               armed;
    logic [6:0]         apart;
    logic               wander;

    assign read_event  = read_sync != read_seen;
    assign read_sample = gain_acc[27:12];
    assign up          = read_taken && read_sample > read_gains[0];
    assign down        = read_taken && read_sample < read_gains[0];
    assign reversal    = moved && ((up && !rising) || (down && rising));
    assign reversals_next = (reversal && reversals != REVERSALS) ? reversals + 3'd1 : reversals;
    assign armed       = reversals_next == REVERSALS;

    for (genvar index = 0; index < 7; index++) begin : wander_compare
        logic signed [16:0] difference;
        assign difference   = $signed({1'b0, read_sample}) - $signed({1'b0, read_gains[index]});
        assign apart[index] = read_armed[index] && (difference > WANDER_LIMIT || difference < -WANDER_LIMIT);
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sample       <= 1'b0;
            early_sync         <= 1'b0;
            residue_delay      <= {5{RESIDUE_MEAN}};
            run_meta           <= 1'b0;
            run_sync           <= 1'b0;
            override_meta      <= 1'b0;
            override_sync      <= 1'b0;
            override_meta_word <= '0;
            override_sync_word <= '0;
            override_last_word <= '0;
            override_taken     <= GAIN_RESET[27:12];
            request_meta       <= 1'b0;
            request_sync       <= 1'b0;
            read_meta          <= 1'b0;
            read_sync          <= 1'b0;
            read_seen          <= 1'b0;
            gain_acc           <= GAIN_RESET;
            bleed_acc          <= '0;
            bound_updates      <= '0;
            gear_updates       <= '0;
            step               <= '0;
            read_gains         <= '0;
            read_armed         <= '0;
            read_taken         <= 1'b0;
            moved              <= 1'b0;
            rising             <= 1'b0;
            reversals          <= '0;
            wander             <= 1'b0;
            bleed              <= '0;
            snapshot_gain      <= GAIN_RESET[27:12];
            snapshot_bleed     <= '0;
            snapshot_ack       <= 1'b0;
        end else begin
            early_sample <= early;
            early_sync   <= early_sample;
            residue_delay <= {residue_delay[3:0], residue};

            run_meta           <= run;
            run_sync           <= run_meta;
            override_meta      <= override;
            override_sync      <= override_meta;
            override_meta_word <= override_gain;
            override_sync_word <= override_meta_word;
            override_last_word <= override_sync_word;
            if (override_sync_word == override_last_word)
                override_taken <= override_sync_word;

            gear_updates <= gear_next;
            step         <= step_next;

            if (update) begin
                gain_acc  <= gain_next;
                bleed_acc <= bleed_next;
                if (!at_bound)
                    bound_updates <= '0;
                else if (!bound_updates[10])
                    bound_updates <= bound_updates + 11'd1;
            end

            // Gain wander
            read_meta <= monitor_read;
            read_sync <= read_meta;
            read_seen <= read_sync;
            if (!run_sync) begin
                read_armed <= '0;
                read_taken <= 1'b0;
                moved      <= 1'b0;
                reversals  <= '0;
                wander     <= 1'b0;
            end else if (read_event) begin
                read_gains <= {read_gains[5:0], read_sample};
                read_armed <= {read_armed[5:0], armed};
                read_taken <= 1'b1;
                reversals  <= reversals_next;
                if (up || down) begin
                    moved  <= 1'b1;
                    rising <= up;
                end
                if (armed && apart != '0)
                    wander <= 1'b1;
            end

            bleed <= {bleed_rounded[12], bleed_size};

            request_meta <= snapshot_request;
            request_sync <= request_meta;
            if (request_sync != snapshot_ack) begin
                snapshot_gain  <= gain;
                snapshot_bleed <= bleed;
                snapshot_ack   <= request_sync;
            end
        end
    end

    // Outputs
    assign gain     = override_sync ? override_taken : gain_acc[27:12];
    assign cal_fail = bound_updates[10] || wander;

endmodule
