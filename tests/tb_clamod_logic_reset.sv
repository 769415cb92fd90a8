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

    // Edges of each clock between the release of rst_n and the release of the
    // resets that its modules take, which a two-flop synchroniser makes 2. The
    // ref_clk modules are counted until the first and until the last is free.
    integer ref_last = 0;
    integer ref_first = 0;
    integer div_edges = 0;
    integer mon_edges = 0;
    logic   ref_any_held;
    logic   ref_all_held;

    assign ref_any_held = !(dut.ref_rst_n && dut.u_regs.rst_n && dut.u_seq.rst_n && dut.u_lock.rst_n
                            && dut.u_monitor.rst_n);
    assign ref_all_held = !(dut.ref_rst_n || dut.u_regs.rst_n || dut.u_seq.rst_n || dut.u_lock.rst_n
                            || dut.u_monitor.rst_n);

    always @(posedge ref_clk) if (rst_n === 1'b1 && ref_any_held) ref_last++;
    always @(posedge ref_clk) if (rst_n === 1'b1 && ref_all_held) ref_first++;
    always @(posedge div_clk) if (rst_n === 1'b1 && !dut.u_lms.rst_n) div_edges++;
    always @(posedge mon_clk) if (rst_n === 1'b1 && !dut.u_monitor.mon_rst_n) mon_edges++;

    task automatic release_count(input string label);
        $display("release %s %0d %0d %0d %0d", label, ref_last, ref_first, div_edges, mon_edges);
        ref_last = 0;
        ref_first = 0;
        div_edges = 0;
        mon_edges = 0;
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
        release_count("inputs_0_after_reset");

        drive(1'b1);
        #100ns rst_n = 1'b0;
        #200ns check("inputs_1_in_reset");
        rst_n = 1'b1;
        #800ns check("inputs_1_after_reset");
        release_count("inputs_1_after_reset");

        pwrite  = 1'b0;
        penable = 1'b0;
        paddr   = 8'h08;
        #40ns check("status_read");
        $finish;
    end

endmodule
