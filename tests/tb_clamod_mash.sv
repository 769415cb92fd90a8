// Icarus testbench for clamod_mash, driven by a stimulus file from tests/test_mash.py
`timescale 1ns / 1ps

module tb_clamod_mash;

    logic        div_clk = 1'b0;
    logic        dtc_clk = 1'b0;
    logic        rst_n;
    logic [4:0]  nint;
    logic [15:0] frac;
    logic [15:0] gain;
    logic [3:0]  p;
    logic [7:0]  code;

    clamod_mash dut (
        .div_clk (div_clk),
        .dtc_clk (dtc_clk),
        .rst_n   (rst_n),
        .nint    (nint),
        .frac    (frac),
        .gain    (gain),
        .p       (p),
        .code    (code)
    );

    string  stimulus_name;
    string  result_name;
    integer stimulus;
    integer result;
    integer fields;
    integer cycle;
    integer nint_word, frac_word, gain_word;
    integer period_ps, width_ps, delay_ps;

    logic [7:0] code_in_pulse;

    task automatic record(input string label);
        $fdisplay(result, "%s %b %b %b", label, code_in_pulse, p, code);
    endtask

    // One div_clk period. New words arrive 1 ns after the rising edge, as from
    // a register on the same clock, and the outputs are read 0.5 ns before the
    // next one. The dtc_clk pulse is 4 ns wide, and the code is also read in
    // its middle, where it must still be the previous one.
    task automatic period(input integer period_ps, input integer width_ps,
                          input integer delay_ps);
        fork
            begin
                div_clk = 1'b1;
                #(width_ps * 1ps) div_clk = 1'b0;
            end
            begin
                #(delay_ps * 1ps) dtc_clk = 1'b1;
                #2ns code_in_pulse = code;
                #2ns dtc_clk = 1'b0;
            end
            begin
                #1ns;
                nint = nint_word[4:0];
                frac = frac_word[15:0];
                gain = gain_word[15:0];
            end
            begin
                #((period_ps - 500) * 1ps) record($sformatf("cycle %0d", cycle));
            end
        join
        #500ps;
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

        // Words before reset
        fields = $fscanf(stimulus, "%d %d %d\n", nint_word, frac_word, gain_word);
        if (fields != 3)
            $fatal(1, "bad first line in %s", stimulus_name);
        nint = nint_word[4:0];
        frac = frac_word[15:0];
        gain = gain_word[15:0];

        // Reset asserted with no clock edge yet. rst_n starts unknown so that
        // its fall to 0 is an edge the asynchronous reset can see.
        #1ns rst_n = 1'b0;
        #4ns record("reset");
        #5ns rst_n = 1'b1;
        #5ns;

        cycle = 0;
        forever begin
            fields = $fscanf(stimulus, "%d %d %d %d %d %d\n", nint_word, frac_word,
                             gain_word, period_ps, width_ps, delay_ps);
            if (fields != 6)
                break;
            if (delay_ps + 4000 > period_ps - 1000)
                $fatal(1, "dtc_clk overlaps the next div_clk edge in cycle %0d", cycle);
            cycle = cycle + 1;
            period(period_ps, width_ps, delay_ps);
        end

        // Reset asserted between edges must clear at once
        #3ns rst_n = 1'b0;
        #1ns record("rearm");
        $fdisplay(result, "done %0d", cycle);
        $fclose(result);
        $finish;
    end

endmodule
