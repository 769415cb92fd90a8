// Icarus testbench for clamod_lock, driven by a stimulus file from tests/test_logic_mirror.py
`timescale 1ns / 1ps

module tb_clamod_lock;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        clear;
    logic [20:0] nf;
    logic        read_done;
    logic [11:0] read_count;
    logic        locked;
    logic        lock_lost;

    clamod_lock dut (.*);

    string  stimulus_name;
    string  result_name;
    integer stimulus;
    integer result;
    integer fields;
    integer cycle;
    integer word [4];

    task automatic apply();
        clear      = word[0][0];
        nf         = word[1][20:0];
        read_done  = word[2][0];
        read_count = word[3][11:0];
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
        for (int index = 0; index < 4; index++)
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
            fields = $fscanf(stimulus, "%d %d %d %d\n", word[0], word[1], word[2], word[3]);
            if (fields != 4)
                break;
            #1ns apply();
            rst_n = 1'b1;
            #9ns ref_clk = 1'b1;
            #9ns $fdisplay(result, "%b %b", locked, lock_lost);
            #1ns ref_clk = 1'b0;
            cycle = cycle + 1;
        end
        $fdisplay(result, "done %0d", cycle);
        $fclose(result);
        $finish;
    end

endmodule
