// Register and sequence test of clamod_logic over APB, with a ring model
// whose band b runs at 1.6 GHz / 1.1^b
`timescale 1ns / 1ps

module tb_clamod_logic_regs;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        dtc_clk = 1'b0;
    logic        mon_clk = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        early = 1'b0;
    logic        track_end = 1'b0;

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

    always #10ns ref_clk = !ref_clk;
    always begin
        #16ns div_clk = 1'b1;
        #4ns div_clk = 1'b0;
    end
    always @(div_clk) dtc_clk <= #3ns div_clk;

    // Ring model: mon_clk is VCO/16 while bias_en is high
    real vco_hz;
    always begin
        vco_hz = 1.6e9 / (1.1 ** band);
        if (bias_en) begin
            #(8.0e9 / vco_hz * 1ns) mon_clk = !mon_clk;
        end else begin
            #10ns;
        end
    end

    logic [31:0] read_data;
    logic        error;

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk) #1ns;
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge ref_clk) #1ns;
        penable = 1'b1;
        #8ns;
        read_data = prdata;
        error = pslverr;
        @(posedge ref_clk) #1ns;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic show_read(input string name, input logic [7:0] address);
        apb(1'b0, address, 32'd0);
        $display("%s %0d %0d", name, read_data, error);
    endtask

    task automatic show_write(input string name, input logic [7:0] address, input logic [31:0] data);
        apb(1'b1, address, data);
        $display("%s %0d %0d", name, 0, error);
    endtask

    task automatic wait_state(input integer state, input integer limit);
        integer cycles;
        cycles = 0;
        while (dut.state != state && cycles < limit) begin
            @(posedge ref_clk);
            cycles = cycles + 1;
        end
        if (dut.state != state)
            $display("timeout %0d %0d", state, cycles);
    endtask

    initial begin
        #1ns rst_n = 1'b0;
        #24ns rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);

        show_read("ctrl_reset", 8'h00);
        show_read("nf_reset", 8'h04);
        show_read("status_reset", 8'h08);
        show_read("band_reset", 8'h0C);
        show_read("gain_reset", 8'h10);
        show_read("bleed_reset", 8'h14);
        show_read("reach_reset", 8'h18);
        show_read("icode_lo_reset", 8'h1C);
        show_read("icode_hi_reset", 8'h20);
        show_read("mon_target_reset", 8'h28);
        show_read("unmapped", 8'h30);
        show_read("unaligned", 8'h06);
        show_write("band_write", 8'h0C, 32'd3);

        show_write("nf_low", 8'h04, 32'h0011_8000);
        show_read("nf_after_low", 8'h04);
        show_write("nf_high", 8'h04, 32'h0016_0001);
        show_write("nf_22", 8'h04, 32'h0016_0000);
        show_read("nf_after_22", 8'h04);
        show_read("status_bad_nf", 8'h08);
        show_write("status_clear", 8'h08, 32'h0000_0020);
        show_read("status_cleared", 8'h08);
        show_write("nf_20", 8'h04, 32'h0014_0000);
        show_write("reach", 8'h18, 32'd5);
        show_read("reach_written", 8'h18);
        show_write("icode_lo", 8'h1C, 32'h7654_3210);
        show_read("icode_lo_written", 8'h1C);

        // Start and write during SEARCH: every word is taken, an N.F out of
        // range is refused, and an N.F write restarts from BIAS.
        // track_end is high from enable into SEARCH, where hold masks it
        show_write("enable", 8'h00, 32'h0000_0041);
        track_end = 1'b1;
        wait_state(2, 200);
        show_read("status_search", 8'h08);
        show_write("gain_in_search", 8'h10, 32'h0000_3000);
        show_write("reach_in_search", 8'h18, 32'd6);
        show_write("band_in_search", 8'h00, 32'h0000_0043);
        show_write("band_back_in_search", 8'h00, 32'h0000_0041);
        show_write("nf_bad_in_search", 8'h04, 32'h0017_8000);
        show_read("status_bad_in_search", 8'h08);
        show_write("nf_in_search", 8'h04, 32'h0014_0000);
        show_read("status_restart", 8'h08);
        track_end = 1'b0;
        show_read("nf_after_search_write", 8'h04);

        // Search result
        wait_state(3, 1000);
        show_read("band_found", 8'h0C);
        $display("icode_found %0d 0", icode);
        $display("hold_acquire %0d 0", hold);
        wait_state(4, 300);
        show_read("status_track", 8'h08);

        // Gain override and irq
        show_write("gain_value", 8'h10, 32'h0000_3000);
        show_write("gain_override", 8'h00, 32'h0000_01C1);
        repeat (20) @(posedge ref_clk);
        show_read("gain_overridden", 8'h10);
        $display("irq_on %0d 0", irq);
        show_write("status_clear_all", 8'h08, 32'h0000_00FE);
        repeat (2) @(posedge ref_clk);
        $display("irq_off %0d 0", irq);

        // Tracking path at an end while TRACK: a clear while the level is
        // still high leaves the flag set
        track_end = 1'b1;
        repeat (4) @(posedge ref_clk);
        show_read("status_track_end", 8'h08);
        $display("irq_track_end %0d 0", irq);
        show_write("track_end_clear_high", 8'h08, 32'h0000_0800);
        show_read("status_track_end_held", 8'h08);
        track_end = 1'b0;
        repeat (4) @(posedge ref_clk);
        show_read("status_track_end_low", 8'h08);
        show_write("track_end_clear_other", 8'h08, 32'h0000_00FE);
        show_read("status_track_end_kept", 8'h08);
        show_write("track_end_clear", 8'h08, 32'h0000_0800);
        repeat (2) @(posedge ref_clk);
        show_read("status_track_end_cleared", 8'h08);
        $display("irq_track_end_off %0d 0", irq);

        // An N.F write returns to SEARCH through BIAS
        show_write("nf_while_running", 8'h04, 32'h0015_0000);
        repeat (2) @(posedge ref_clk);
        show_read("status_research", 8'h08);
        wait_state(3, 1000);
        show_read("band_research", 8'h0C);
        show_write("disable", 8'h00, 32'h0000_0040);
        repeat (2) @(posedge ref_clk);
        $display("bias_off %0d 0", bias_en);
        $display("done 0 0");
        $finish;
    end

endmodule
