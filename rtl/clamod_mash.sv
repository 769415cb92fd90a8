`timescale 1ns / 1ps

// MASH 1-1 and DTC code for the fractional divider.
//
// A MASH 1-1 on the 16-bit fraction picks each modulus (nint - 1 to nint + 2),
// and the phase residue E2[k] - E2[k-1] it leaves sets the DTC code
// g * (residue + 1), so that a divided edge that comes late gets less delay.
// The code is a multiply in one div_clk stage and an error-feedback add with
// clamping in the next, then a plain transfer into the code register on the
// falling edge of dtc_clk, which is the DTC output of the same pulse.
//
// The divider takes the P word registered at the falling edge after div_clk
// edge k for its interval from edge k+1 to k+2, and the code loaded on the
// DTC pulse of edge k is applied to edge k+1. MASH step k therefore runs at
// edge k, its modulus waits one stage (offset_delayed) so that it sets
// interval k+2, and its code reaches the DTC for edge k+3, the edge that ends
// that interval:
//
//   div_clk edge     k        k+1              k+2              k+3
//   MASH step k      acc, residue
//   code stages               product          code_next
//   P word                    offset_delayed
//                              \_ fall: offset  (sets edge k+2 to k+3)
//   dtc_clk fall                                \_ code      -> delays edge k+3
//
// p is nint plus a registered offset rather than a register of its own, so
// that it reads nint - 16 in reset. It can move just after div_clk falls,
// when every 2/3 cell has already sampled it.
//
// The path code_next -> code crosses from div_clk to dtc_clk and is held to
// 2.5 ns. dtc_clk must fall before the next div_clk edge, which holds while
// the MASH runs (a period of at least 15.4 ns against at most 11 ns).

module clamod_mash (
    input  logic        div_clk,
    input  logic        dtc_clk,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    input  logic [15:0] gain,
    output logic [3:0]  p,
    output logic [7:0]  code,
    output logic [16:0] residue
);

    // MASH 1-1
    logic [15:0] acc1;
    logic [15:0] acc2;
    logic        carry2;
    logic [16:0] sum1;
    logic [16:0] sum2;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};

    // Modulus offset y + 1 = carry1 + carry2 - carry2[k-1] + 1, so 0 to 3
    logic [1:0] step_offset;
    logic [1:0] offset_delayed;
    logic [1:0] offset;

    // E2[k] - E2[k-1] = E1[k] - carry2[k], so residue + 1 needs no subtractor.
    // The LMS reads it too, and pairs it with the early sign of edge k+3.

    // Code pipeline, 24 fraction bits
    logic [32:0] product;
    logic [33:0] total;
    logic [23:0] error;
    logic [7:0]  code_next;

    assign total = {1'b0, product} + {10'b0, error};

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1           <= '0;
            acc2           <= '0;
            carry2         <= 1'b0;
            step_offset    <= 2'd1;
            residue        <= 17'h10000;
            offset_delayed <= 2'd1;
            product        <= '0;
            code_next      <= '0;
            error          <= '0;
        end else begin
            acc1           <= sum1[15:0];
            acc2           <= sum2[15:0];
            carry2         <= sum2[16];
            step_offset    <= {1'b0, sum1[16]} + {1'b0, sum2[16]} + {1'b0, ~carry2};
            residue        <= {~sum2[16], sum1[15:0]};
            offset_delayed <= step_offset;
            product        <= gain * residue;
            code_next      <= (total[33:24] > 10'd255) ? 8'd255 : total[31:24];
            error          <= total[23:0];
        end
    end

    // P word
    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n)
            offset <= 2'd1;
        else
            offset <= offset_delayed;
    end

    assign p = nint[3:0] + {2'b00, offset} - 4'd1;

    // DTC code
    always_ff @(negedge dtc_clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= code_next;
    end

endmodule
