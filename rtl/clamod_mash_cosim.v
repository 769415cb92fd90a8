// clamod_mash with one input and one output vector for ngspice d_cosim
`timescale 1ns / 1ps

module clamod_mash_cosim (
    input  wire [2:0]  din,
    output wire [11:0] dout
);

    // The static words come from iverilog -DCLAMOD_NINT=... and have no
    // default, so a deck built without them fails to compile.
    clamod_mash u_mash (
        .div_clk (din[0]),
        .dtc_clk (din[1]),
        .rst_n   (din[2]),
        .nint    (5'd`CLAMOD_NINT),
        .frac    (16'd`CLAMOD_FRAC),
        .gain    (16'd`CLAMOD_GAIN),
        .p       (dout[3:0]),
        .code    (dout[11:4])
    );

endmodule
