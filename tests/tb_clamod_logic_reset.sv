// Reset test of clamod_logic: every output must be known after reset
`timescale 1ns / 1ps

module tb_clamod_logic_reset;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        dtc_clk = 1'b0;
    logic        mon_clk = 1'b0;
    logic        rst_n;
    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic        early;
    logic        track_end;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        bias_en;
    logic        hold;
    logic [3:0]  band;
    logic [3:0]  icode;
    logic [4:0]  bleed;
    logic [3:0]  p;
    logic [7:0]  code;
    logic        locked;
    logic        irq;

    clamod_logic dut (.*);

    // Clocks keep running through reset: div_clk 16 ns with a 4 ns pulse,
    // dtc_clk its copy 3 ns later, mon_clk 11 ns
    always #10ns ref_clk = !ref_clk;
    always begin
        #12ns div_clk = 1'b1;
        #4ns div_clk = 1'b0;
    end
    always @(div_clk) dtc_clk <= #3ns div_clk;
    always #5.5ns mon_clk = !mon_clk;

    task automatic drive(input logic level);
        psel      = level;
        penable   = level;
        pwrite    = level;
        paddr     = {8{level}};
        pwdata    = {32{level}};
        early     = level;
        track_end = level;
    endtask

    task automatic report(input string label, input string name, input logic [31:0] value,
                          input logic unknown);
        if (unknown)
            $display("unknown %s %s %b", label, name, value);
    endtask

    task automatic check(input string label);
        report(label, "prdata", prdata, $isunknown(prdata));
        report(label, "pready", pready, $isunknown(pready));
        report(label, "pslverr", pslverr, $isunknown(pslverr));
        report(label, "bias_en", bias_en, $isunknown(bias_en));
        report(label, "hold", hold, $isunknown(hold));
        report(label, "band", band, $isunknown(band));
        report(label, "icode", icode, $isunknown(icode));
        report(label, "bleed", bleed, $isunknown(bleed));
        report(label, "p", p, $isunknown(p));
        report(label, "code", code, $isunknown(code));
        report(label, "locked", locked, $isunknown(locked));
        report(label, "irq", irq, $isunknown(irq));
        $display("checked %s", label);
    endtask

    // Inputs at 0, then at 1, each through a reset of 10 reference cycles,
    // checked at its end and 40 cycles after its release, then a read of
    // STATUS with the flag inputs still at 1. rst_n starts unknown so that
    // its fall is an edge.
    initial begin
        drive(1'b0);
        #3ns rst_n = 1'b0;
        #200ns check("inputs_0_in_reset");
        rst_n = 1'b1;
        #800ns check("inputs_0_after_reset");

        drive(1'b1);
        #100ns rst_n = 1'b0;
        #200ns check("inputs_1_in_reset");
        rst_n = 1'b1;
        #800ns check("inputs_1_after_reset");

        pwrite  = 1'b0;
        penable = 1'b0;
        paddr   = 8'h08;
        #40ns check("status_read");
        $finish;
    end

endmodule
