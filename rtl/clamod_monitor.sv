`timescale 1ns / 1ps

// Frequency and phase-sign monitor. A Gray counter on mon_clk (VCO/16) is
// read into ref_clk every 512 cycles, and the last four reads, a sliding
// 2048-cycle window, are held against N.F x 128 with an error beyond four
// counts. The early/late balance of the BB flop is kept over the same reads,
// and all of it is held at zero while clear is high (up to the start of
// TRACK), so a compare is made only on four reads taken wholly after that.

module clamod_monitor (
    input  logic        mon_clk,
    input  logic        mon_rst_n,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        clear,
    input  logic [20:0] nf,
    output logic [11:0] mon_count,
    output logic        read_done,
    output logic [11:0] read_count,
    output logic [15:0] window_count,
    output logic [15:0] window_target,
    output logic [15:0] sign_balance,
    output logic        error
);

    // Gray counter on mon_clk
    logic [11:0] binary_count;
    logic [11:0] binary_next;
    logic [11:0] gray_count;

    assign binary_next = binary_count + 12'd1;

    always_ff @(posedge mon_clk or negedge mon_rst_n) begin
        if (!mon_rst_n) begin
            binary_count <= '0;
            gray_count   <= '0;
        end else begin
            binary_count <= binary_next;
            gray_count   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Only one Gray bit moves at a time, so each bit takes two flops and any
    // sample is a count the counter really held, whatever the two clock rates.
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;

    // The BB flop is clocked by the reference and early settles 0.3 ns after
    // its edge. The two flops here take any clock-tree skew and a late
    // resolution alike, at the cost of two cycles that a count does not mind.
    logic early_meta;
    logic early_sync;

    // The decoded count is registered, which delays every sample by a cycle
    // alike, so that the sequencer's count compares start from a register.
    logic [11:0] count_decoded;

    for (genvar bit_index = 0; bit_index < 12; bit_index++) begin : gray_to_binary
        assign count_decoded[bit_index] = ^gray_sync[11:bit_index];
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            mon_count  <= '0;
            early_meta <= 1'b0;
            early_sync <= 1'b0;
        end else begin
            gray_meta  <= gray_count;
            gray_sync  <= gray_meta;
            mon_count  <= count_decoded;
            early_meta <= early;
            early_sync <= early_meta;
        end
    end

    // Reads every 512 cycles, newest first
    logic [8:0]  read_timer;
    logic [11:0] last_sample;
    logic [11:0] read0, read1, read2, read3;
    logic signed [10:0] balance0, balance1, balance2, balance3;
    logic signed [10:0] balance;
    logic [2:0]  valid_reads;

    logic        read_now;
    logic [11:0] new_read;
    logic signed [10:0] new_balance;
    logic [13:0] new_window;

    assign read_now    = read_timer == 9'd511;
    assign new_read    = mon_count - last_sample;
    assign new_balance = early_sync ? balance + 11'sd1 : balance - 11'sd1;
    assign new_window  = {2'b00, new_read} + {2'b00, read0} + {2'b00, read1} + {2'b00, read2};

    // Window minus N.F x 128, in 2^-9 counts, which is the unit of nf
    logic signed [24:0] window_error;

    assign window_error = $signed({2'b00, new_window, 9'd0}) - $signed({4'b0000, nf});

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            read_timer  <= '0;
            last_sample <= '0;
            {read0, read1, read2, read3} <= '0;
            {balance0, balance1, balance2, balance3} <= '0;
            balance     <= '0;
            valid_reads <= '0;
            read_done   <= 1'b0;
            error       <= 1'b0;
        end else if (clear) begin
            read_timer  <= '0;
            last_sample <= mon_count;
            {read0, read1, read2, read3} <= '0;
            {balance0, balance1, balance2, balance3} <= '0;
            balance     <= '0;
            valid_reads <= '0;
            read_done   <= 1'b0;
            error       <= 1'b0;
        end else begin
            read_timer <= read_timer + 9'd1;
            read_done  <= read_now;
            error      <= 1'b0;
            if (read_now) begin
                last_sample <= mon_count;
                {read0, read1, read2, read3} <= {new_read, read0, read1, read2};
                {balance0, balance1, balance2, balance3} <= {new_balance, balance0, balance1, balance2};
                balance     <= '0;
                if (valid_reads != 3'd4)
                    valid_reads <= valid_reads + 3'd1;
                if (valid_reads >= 3'd3)
                    error <= window_error > 25'sd2048 || window_error < -25'sd2048;
            end else begin
                balance <= new_balance;
            end
        end
    end

    // Readback
    logic signed [12:0] balance_sum;

    assign balance_sum = {{2{balance0[10]}}, balance0} + {{2{balance1[10]}}, balance1}
                       + {{2{balance2[10]}}, balance2} + {{2{balance3[10]}}, balance3};

    assign read_count    = read0;
    assign window_count  = {4'b0000, read0} + {4'b0000, read1} + {4'b0000, read2} + {4'b0000, read3};
    assign window_target = {4'b0000, nf[20:9]};
    assign sign_balance  = {{3{balance_sum[12]}}, balance_sum};

endmodule
