// Reset test of the sequencer: no output may stay unknown once rst_n is asserted.
`timescale 1ns/1ps
module lingm_seq_reset_tb;

    localparam int  COUNT_BITS = 8;
    localparam real PERIOD = 125.0;             // 8 MHz, ns

    // Every input starts unknown, the clock too.
    logic                  clk;
    logic                  rst_n;
    logic                  start;
    logic                  sampled;
    logic [COUNT_BITS-1:0] wake_cycles;
    logic                  en, ready;
    logic                  clock_running = 1'b0;

    int unknown_outputs = 0;

    lingm_seq #(.COUNT_BITS(COUNT_BITS)) dut (
        .clk, .rst_n, .start, .sampled, .wake_cycles, .en, .ready
    );

    always #(PERIOD / 2.0) if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // Each output is tested on its own: Icarus reported a concatenation of two zeros as unknown.
    task automatic count_unknown(input string step);
        if ($isunknown(en)) begin
            unknown_outputs++;
            $display("UNKNOWN %0t ps %s: en", $time, step);
        end
        if ($isunknown(ready)) begin
            unknown_outputs++;
            $display("UNKNOWN %0t ps %s: ready", $time, step);
        end
    endtask

    initial begin
        // UNKNOWN INPUTS, NO CLOCK
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        count_unknown("reset with every input unknown and no clock");

        // UNKNOWN INPUTS, CLOCK RUNNING
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (3) @(negedge clk);
        count_unknown("reset held over clock edges with unknown inputs");

        // INPUTS DRIVEN HIGH, THEN LOW
        start = 1'b1;
        sampled = 1'b1;
        wake_cycles = '1;
        repeat (3) @(negedge clk);
        count_unknown("reset held with every input high");
        start = 1'b0;
        sampled = 1'b0;
        wake_cycles = '0;
        repeat (3) @(negedge clk);
        count_unknown("reset held with every input low");

        // RESET FROM A WAKE, INPUTS TURNING UNKNOWN
        wake_cycles = 5;
        rst_n = 1'b1;
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'bx;
        sampled = 1'bx;
        wake_cycles = 'x;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        #1;
        count_unknown("reset asserted from an unknown state");
        repeat (3) @(negedge clk);
        count_unknown("reset held after an unknown state");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
