`timescale 1ns / 1ps

// MASH 1-1 and DTC code for the fractional divider.
//
// A MASH 1-1 on the 16-bit fraction picks each modulus (nint - 1 to nint + 2),
// and the phase residue E2[k] - E2[k-1] it leaves sets the DTC code
// g * (residue + 1), so that a divided edge that comes late gets less delay.
// The code is a multiply in one div_clk stage, kept as partial products,
// and an error-feedback add of them with clamping in the next, then a plain
// transfer into the code register on the falling edge of dtc_clk, which is
// the DTC output of the same pulse.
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

    // MASH 1-1. The second accumulator adds acc1 and frac itself, beside the
    // first, so that the two 16-bit adds run side by side. Its sum is then
    // carry1 * 2^16 too large, which changes only its carry.
    logic [15:0] acc1;
    logic [15:0] acc2;
    logic [16:0] sum1;
    logic [17:0] sum2;
    logic        carry1;
    logic        carry2;
    logic        carry2_next;
    logic        carry2_last;

    assign sum1        = {1'b0, acc1} + {1'b0, frac};
    assign sum2        = {2'b0, acc2} + {2'b0, acc1} + {2'b0, frac};
    assign carry2_next = sum2[17] || (sum2[16] && !sum1[16]);

    // Modulus offset y + 1 = carry1 + carry2 - carry2[k-1] + 1, so 0 to 3. It
    // is formed from the registered carries in the stage that holds it for
    // the falling edge.
    logic [1:0] offset_delayed;
    logic [1:0] offset;

    // E2[k] - E2[k-1] = E1[k] - carry2[k], so residue + 1 needs no subtractor.
    // The LMS reads it too, and pairs it with the early sign of edge k+3.

    // Code pipeline, 24 fraction bits. The product gain * residue is kept as
    // three partial products over 6, 6 and 5 bits of the residue, because one
    // whole 16 x 17 multiply does not fit a div_clk period at ss. In the next
    // stage two carry-save rows reduce them and the error to two words, so
    // that a single carry chain remains.
    logic [21:0] product_low;
    logic [21:0] product_middle;
    logic [20:0] product_high;
    logic [33:0] term_low;
    logic [33:0] term_middle;
    logic [33:0] term_high;
    logic [33:0] term_error;
    logic [33:0] save_sum;
    logic [33:0] save_carry;
    logic [33:0] reduced_sum;
    logic [33:0] reduced_carry;
    logic [33:0] total;
    logic [23:0] error;
    logic [7:0]  code_next;

    assign term_low    = {12'b0, product_low};
    assign term_middle = {6'b0, product_middle, 6'b0};
    assign term_high   = {1'b0, product_high, 12'b0};
    assign term_error  = {10'b0, error};

    assign save_sum      = term_low ^ term_middle ^ term_high;
    assign save_carry    = {(term_low[32:0] & term_middle[32:0]) | (term_low[32:0] & term_high[32:0])
                            | (term_middle[32:0] & term_high[32:0]), 1'b0};
    assign reduced_sum   = save_sum ^ save_carry ^ term_error;
    assign reduced_carry = {(save_sum[32:0] & save_carry[32:0]) | (save_sum[32:0] & term_error[32:0])
                            | (save_carry[32:0] & term_error[32:0]), 1'b0};
    assign total         = reduced_sum + reduced_carry;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1           <= '0;
            acc2           <= '0;
            carry1         <= 1'b0;
            carry2         <= 1'b0;
            carry2_last    <= 1'b0;
            residue        <= 17'h10000;
            offset_delayed <= 2'd1;
            product_low    <= '0;
            product_middle <= '0;
            product_high   <= '0;
            code_next      <= '0;
            error          <= '0;
        end else begin
            acc1           <= sum1[15:0];
            acc2           <= sum2[15:0];
            carry1         <= sum1[16];
            carry2         <= carry2_next;
            carry2_last    <= carry2;
            residue        <= {~carry2_next, sum1[15:0]};
            offset_delayed <= {1'b0, carry1} + {1'b0, carry2} + {1'b0, ~carry2_last};
            product_low    <= gain * residue[5:0];
            product_middle <= gain * residue[11:6];
            product_high   <= gain * residue[16:12];
            code_next      <= total[33:32] != 2'b00 ? 8'd255 : total[31:24];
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
