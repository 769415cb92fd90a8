// Icarus testbench for clamod_lms, driven by a stimulus file from tests/test_logic_mirror.py
`timescale 1ns / 1ps

module tb_clamod_lms;

    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        early;
    logic [16:0] residue;
    logic        run;
    logic        override;
    logic [15:0] override_gain;
    logic        snapshot_request;
    logic        monitor_read;
    logic [15:0] gain;
    logic [4:0]  bleed;
    logic        cal_fail;
    logic [15:0] snapshot_gain;
    logic [4:0]  snapshot_bleed;
    logic        snapshot_ack;

    clamod_lms dut (.*);

    string  stimulus_name;
    string  result_name;
    integer stimulus;
    integer result;
    integer fields;
    integer cycle;
    integer word [7];

    task automatic apply();
        early            = word[0][0];
        residue          = word[1][16:0];
        run              = word[2][0];
        override         = word[3][0];
        override_gain    = word[4][15:0];
        snapshot_request = word[5][0];
        monitor_read     = word[6][0];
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
        for (int index = 0; index < 7; index++)
            word[index] = 0;
        apply();
        #1ns rst_n = 1'b0;
        #9ns div_clk = 1'b1;
        #4ns div_clk = 1'b0;
        #6ns div_clk = 1'b1;
        #4ns div_clk = 1'b0;
        #6ns;

        // One line a cycle: inputs 1 ns into it, rising edge at 10 ns, a 4 ns
        // pulse, outputs read at 19 ns
        cycle = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d %d\n", word[0], word[1], word[2],
                             word[3], word[4], word[5], word[6]);
            if (fields != 7)
                break;
            #1ns apply();
            rst_n = 1'b1;
            #9ns div_clk = 1'b1;
            #4ns div_clk = 1'b0;
            #5ns $fdisplay(result, "%b %b %b %b %b %b", gain, bleed, cal_fail, snapshot_gain,
                           snapshot_bleed, snapshot_ack);
            #1ns;
            cycle = cycle + 1;
        end
        $fdisplay(result, "done %0d", cycle);
        $fclose(result);
        $finish;
    end

endmodule
