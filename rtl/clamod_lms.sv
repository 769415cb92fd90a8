`timescale 1ns / 1ps

// Sign-LMS trim of the DTC gain and the charge-pump bleed. Each div_clk
// cycle the early sign of one reference edge is paired with the residue that
// the DTC code of that edge was made from, the gain moves by the residue's
// offset from its mean in the direction of the sign, and the bleed integrator
// steps towards early/late balance. Both are bounded, and cal_fail is raised
// once either has sat at a bound for 1024 updates in a row.
//
// The run and override levels from ref_clk take two flops each. The override
// gain is a quasi-static word that takes two flops a bit and is used only once
// two samples in a row agree, so a word caught mid-change is never applied.
// Gain and bleed go back to ref_clk by a toggle handshake, in which each new
// request copies them into snapshot registers that hold still until the next
// request, and the acknowledge toggles back.

module clamod_lms (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic [16:0] residue,
    input  logic        run,
    input  logic        override,
    input  logic [15:0] override_gain,
    input  logic        snapshot_request,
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
    // the sign is used at edge k+3, so the residue waits five stages.
    logic [4:0][16:0] residue_delay;

    // Crossings from ref_clk
    logic        run_meta, run_sync;
    logic        override_meta, override_sync;
    logic [15:0] override_meta_word, override_sync_word, override_last_word;
    logic [15:0] override_taken;
    logic        request_meta, request_sync;

    // Coefficients
    logic [27:0]        gain_acc;
    logic signed [12:0] bleed_acc;
    logic [10:0]        bound_updates;

    logic signed [17:0] offset;
    logic signed [21:0] step;
    logic [6:0]         gear_updates;
    logic signed [29:0] gain_sum;
    logic [27:0]        gain_next;
    logic signed [12:0] bleed_sum;
    logic signed [12:0] bleed_next;
    logic               at_bound;
    logic               update;

    assign update = run_sync && !override_sync;
    assign offset = $signed({1'b0, residue_delay[4]}) - $signed({1'b0, RESIDUE_MEAN});

    // The first 127 updates after the LMS starts take sixteen times the step,
    // because the gain must travel from its reset 80 to between 36 and 130
    // within the cold start's time. A longer or coarser gear left the gain too
    // noisy to hold 100 ppm in the model's cold starts at ss.
    assign step = gear_updates != 7'h7F ? {offset, 4'b0000} : {{4{offset[17]}}, offset};

    // Early with a residue above its mean means the DTC gave too little delay
    assign gain_sum = early_sync ? $signed({2'b00, gain_acc}) + $signed({{8{step[21]}}, step})
                                 : $signed({2'b00, gain_acc}) - $signed({{8{step[21]}}, step});

    assign gain_next = (gain_sum < $signed({2'b00, GAIN_LOW})) ? GAIN_LOW
                     : (gain_sum > $signed({2'b00, GAIN_HIGH})) ? GAIN_HIGH : gain_sum[27:0];

    // Bleed sourced into vctrl (bleed[4] low) makes fb early, so an early sign
    // steps it towards sinking.
    assign bleed_sum  = early_sync ? bleed_acc - 13'sd1 : bleed_acc + 13'sd1;
    assign bleed_next = (bleed_sum < BLEED_LOW) ? BLEED_LOW
                      : (bleed_sum > BLEED_HIGH) ? BLEED_HIGH : bleed_sum;

    assign at_bound = gain_next <= GAIN_LOW + GAIN_NEAR || gain_next >= GAIN_HIGH - GAIN_NEAR
                   || bleed_next <= BLEED_LOW + BLEED_NEAR || bleed_next >= BLEED_HIGH - BLEED_NEAR;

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
            gain_acc           <= GAIN_RESET;
            bleed_acc          <= '0;
            bound_updates      <= '0;
            gear_updates       <= '0;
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

            if (!run_sync)
                gear_updates <= '0;
            else if (update && gear_updates != 7'h7F)
                gear_updates <= gear_updates + 7'd1;

            if (update) begin
                gain_acc  <= gain_next;
                bleed_acc <= bleed_next;
                if (!at_bound)
                    bound_updates <= '0;
                else if (!bound_updates[10])
                    bound_updates <= bound_updates + 11'd1;
            end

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
    logic signed [12:0] bleed_rounded;
    logic [3:0]         bleed_size;

    assign bleed_rounded = (bleed_acc + 13'sd64) >>> 7;
    assign bleed_size    = bleed_rounded[12] ? 4'(-bleed_rounded) : bleed_rounded[3:0];

    assign gain     = override_sync ? override_taken : gain_acc[27:12];
    assign bleed    = {bleed_rounded[12], bleed_size};
    assign cal_fail = bound_updates[10];

endmodule
