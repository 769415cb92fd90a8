// Icarus testbench for the status flags of clamod_regs, driven by a stimulus file from tests/test_logic_mirror.py
`timescale 1ns / 1ps

module tb_clamod_regs;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    logic        enable;
    logic        band_override;
    logic [3:0]  band_value;
    logic        lms_enable;
    logic        gain_override;
    logic [15:0] override_gain;
    logic [20:0] nf;
    logic        nf_write;
    logic [7:0]  reach;
    logic [3:0]  icode;
    logic        irq;

    logic [2:0]  state;
    logic [3:0]  band = '0;
    logic        locked;
    logic        lock_lost;
    logic        band_fail;
    logic        cal_fail;
    logic        monitor_error;
    logic        track_end;
    logic [15:0] window_count = '0;
    logic [15:0] window_target = '0;
    logic [15:0] sign_balance = '0;
    logic [15:0] snapshot_gain = '0;
    logic [4:0]  snapshot_bleed = '0;
    logic        snapshot_ack = 1'b0;
    logic        snapshot_request;

    clamod_regs dut (.*);

    string  stimulus_name;
    string  result_name;
    integer stimulus;
    integer result;
    integer fields;
    integer cycle;
    integer word [10];
    logic   error;

    // A line with word[0] set is one APB write in its access phase
    task automatic apply();
        psel          = word[0][0];
        penable       = word[0][0];
        pwrite        = word[0][0];
        paddr         = word[1][7:0];
        pwdata        = word[2][31:0];
        state         = word[3][2:0];
        locked        = word[4][0];
        lock_lost     = word[5][0];
        band_fail     = word[6][0];
        cal_fail      = word[7][0];
        monitor_error = word[8][0];
        track_end     = word[9][0];
    endtask

    // STATUS read in a setup phase, which changes nothing
    task automatic read_status();
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = 8'h08;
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
        for (int index = 0; index < 10; index++)
            word[index] = 0;
        apply();
        #1ns rst_n = 1'b0;
        #9ns ref_clk = 1'b1;
        #10ns ref_clk = 1'b0;
        #10ns ref_clk = 1'b1;
        #10ns ref_clk = 1'b0;

        // One line a cycle: inputs 1 ns into it, pslverr read at 9 ns, rising
        // edge at 10 ns, STATUS read from 16 ns and sampled at 18 ns
        cycle = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d\n", word[0], word[1],
                             word[2], word[3], word[4], word[5], word[6], word[7], word[8],
                             word[9]);
            if (fields != 10)
                break;
            #1ns apply();
            rst_n = 1'b1;
            #8ns error = pslverr;
            #1ns ref_clk = 1'b1;
            #6ns read_status();
            #2ns $fdisplay(result, "%b %b %b", error, prdata, irq);
            #2ns ref_clk = 1'b0;
            cycle = cycle + 1;
        end
        $fdisplay(result, "done %0d", cycle);
        $fclose(result);
        $finish;
    end

endmodule
