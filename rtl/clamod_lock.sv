`timescale 1ns / 1ps

// Lock detector on the monitor's 512-cycle reads.
//
// Each read is held against N.F x 32. Four reads in a row within two counts
// of it assert locked, and two in a row more than eight counts away drop it
// again and pulse lock_lost. The detector is cleared while the sequencer is
// outside TRACK and LOCKED.

module clamod_lock (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [20:0] nf,
    input  logic        read_done,
    input  logic [11:0] read_count,
    output logic        locked,
    output logic        lock_lost
);

    // Read minus N.F x 32, in 2^-11 counts, which is the unit of nf
    logic signed [23:0] read_error;
    logic               near;
    logic               far;

    assign read_error = $signed({1'b0, read_count, 11'd0}) - $signed({3'b000, nf});
    assign near = read_error <= 24'sd4096 && read_error >= -24'sd4096;
    assign far  = read_error > 24'sd16384 || read_error < -24'sd16384;

    logic [1:0] near_reads;
    logic       far_read;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            near_reads <= '0;
            far_read   <= 1'b0;
            locked     <= 1'b0;
            lock_lost  <= 1'b0;
        end else if (clear) begin
            near_reads <= '0;
            far_read   <= 1'b0;
            locked     <= 1'b0;
            lock_lost  <= 1'b0;
        end else begin
            lock_lost <= 1'b0;
            if (read_done) begin
                if (!locked) begin
                    near_reads <= near ? near_reads + 2'd1 : 2'd0;
                    if (near && near_reads == 2'd3) begin
                        locked     <= 1'b1;
                        near_reads <= 2'd0;
                    end
                end else begin
                    far_read <= far;
                    if (far && far_read) begin
                        locked    <= 1'b0;
                        lock_lost <= 1'b1;
                        far_read  <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
