// Icarus testbench for clamod_monitor, driven by a stimulus file from tests/test_logic_mirror.py
`timescale 1ns / 1ps

module tb_clamod_monitor;

    logic        mon_clk = 1'b0;
    logic        mon_rst_n;
    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        early;
    logic        clear;
    logic [20:0] nf;
    logic [11:0] mon_count;
    logic        read_done;
    logic [11:0] read_count;
    logic [15:0] window_count;
    logic [15:0] window_target;
    logic [15:0] sign_balance;
    logic        error;

    clamod_monitor dut (.*);

    string  stimulus_name;
    string  result_name;
    integer stimulus;
    integer result;
    integer fields;
    integer cycle;
    integer word [4];

    task automatic apply();
        early = word[0][0];
        clear = word[1][0];
        nf    = word[2][20:0];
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

        // Reset with two edges of each clock inside it
        for (int index = 0; index < 4; index++)
            word[index] = 0;
        apply();
        #1ns rst_n = 1'b0;
        mon_rst_n = 1'b0;
        repeat (2) begin
            #4ns mon_clk = 1'b1;
            #1ns mon_clk = 1'b0;
            #4ns ref_clk = 1'b1;
            #10ns ref_clk = 1'b0;
        end
        #1ns;

        // One line a cycle: inputs at 1 ns, then up to four mon_clk pulses
        // between 2 and 9 ns, rising ref_clk at 10 ns, outputs read at 19 ns
        cycle = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d\n", word[0], word[1], word[2], word[3]);
            if (fields != 4)
                break;
            #1ns apply();
            rst_n = 1'b1;
            mon_rst_n = 1'b1;
            #1ns;
            for (int pulse = 0; pulse < 4; pulse++) begin
                if (pulse < word[3])
                    mon_clk = 1'b1;
                #1ns mon_clk = 1'b0;
                #1ns;
            end
            ref_clk = 1'b1;
            #9ns $fdisplay(result, "%b %b %b %b %b %b %b", mon_count, read_done, read_count,
                           window_count, window_target, sign_balance, error);
            #1ns ref_clk = 1'b0;
            cycle = cycle + 1;
        end
        $fdisplay(result, "done %0d", cycle);
        $fclose(result);
        $finish;
    end

endmodule
