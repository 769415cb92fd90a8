// Icarus testbench for clamod_seq, driven by a stimulus file from tests/test_logic_mirror.py
`timescale 1ns / 1ps

module tb_clamod_seq;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        enable;
    logic        band_override;
    logic [3:0]  band_value;
    logic [20:0] nf;
    logic        nf_write;
    logic [7:0]  reach;
    logic [11:0] mon_count;
    logic        locked;
    logic [2:0]  state;
    logic [3:0]  band;
    logic        bias_en;
    logic        hold;
    logic        mash_run;
    logic        tracking;
    logic        band_fail;

    clamod_seq dut (.*);

    string  stimulus_name;
    string  result_name;
    integer stimulus;
    integer result;
    integer fields;
    integer cycle;
    integer word [8];

    task automatic apply();
        enable        = word[0][0];
        band_override = word[1][0];
        band_value    = word[2][3:0];
        nf            = word[3][20:0];
        nf_write      = word[4][0];
        reach         = word[5][7:0];
        mon_count     = word[6][11:0];
        locked        = word[7][0];
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name))
            $fatal(1, "no +stimulus=FILE");
        if (!$value$plusargs("result=%s", result_name))
            $fatal(1, "no +result=FILE");
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0)
            $fatal(1, "cannot read %s", stimulus_name);
        result = $fopen(result_name, "w");
        if (result == 0)
            $fatal(1, "cannot write %s", result_name);

        // Reset with two clock edges inside it
        for (int index = 0; index < 8; index++)
            word[index] = 0;
        apply();
        #1ns rst_n = 1'b0;
        #9ns ref_clk = 1'b1;
        #10ns ref_clk = 1'b0;
        #10ns ref_clk = 1'b1;
        #10ns ref_clk = 1'b0;

        // One line a cycle: inputs 1 ns into it, rising edge at 10 ns, outputs read at 19 ns
        cycle = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d\n", word[0], word[1], word[2],
                             word[3], word[4], word[5], word[6], word[7]);
            if (fields != 8)
                break;
            #1ns apply();
            rst_n = 1'b1;
            #9ns ref_clk = 1'b1;
            #9ns $fdisplay(result, "%b %b %b %b %b %b %b", state, band, bias_en, hold,
                           mash_run, tracking, band_fail);
            #1ns ref_clk = 1'b0;
            cycle = cycle + 1;
        end
        $fdisplay(result, "done %0d", cycle);
        $fclose(result);
        $finish;
    end

endmodule
