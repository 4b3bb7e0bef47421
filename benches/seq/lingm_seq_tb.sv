// Self-checking testbench of the sequencer driving the lingm model, with known answers.
`timescale 1ns/1ps
module lingm_seq_tb;

    localparam int  COUNT_BITS = 10;
    localparam real PERIOD = 20.0;             // 50 MHz, ns
    localparam int  LARGEST = (1 << COUNT_BITS) - 1;

    // MODEL OPERATING POINT
    localparam real VDD = 0.85;
    localparam real VCM = 0.5;
    localparam real IBIAS = 100.0e-9;
    localparam real VD = 0.1;
    localparam int  MODEL_WAKE = 500;          // 10 us at 50 MHz
    localparam real SETTLED = 1.0e-3;          // outp - vcm at ready against its final value
    localparam int  FINAL_WAIT = 1500;         // cycles with en held after ready, for the final value
    localparam int  SLEEP_WAIT = 100;          // cycles after en falls, for the return to vcm

    // A part within the specification's gain and offset limits ends inside this window;
    // a dead or inverted output does not.
    localparam real GAIN_DB = 0.5;
    localparam real OFFSET = 0.015;
    localparam real STEP_LOW = VD * 10.0 ** (-GAIN_DB / 20.0) - OFFSET;
    localparam real STEP_HIGH = VD * 10.0 ** (GAIN_DB / 20.0) + OFFSET;

    logic                  clk = 1'b0;
    logic                  rst_n = 1'b0;
    logic                  start = 1'b0;
    logic                  sampled = 1'b0;
    logic [COUNT_BITS-1:0] wake_cycles = '0;
    logic                  en, ready;

    real vdd = VDD, vss = 0.0, vcm = VCM, ibias = IBIAS;
    real inp = VCM, inn = VCM, outp, outn;

    int failures = 0;

    lingm_seq #(.COUNT_BITS(COUNT_BITS)) dut (
        .clk, .rst_n, .start, .sampled, .wake_cycles, .en, .ready
    );

    lingm_model model (
        .vdd, .vss, .inp, .inn, .vcm, .ibias, .en, .outp, .outn
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // CHECKS
    task automatic expect_outputs(input logic en_expected, input logic ready_expected, input string step);
        if (en !== en_expected || ready !== ready_expected) begin
            failures++;
            $display("FAIL %0t ps %s: en %b ready %b, expected %b %b",
                     $time, step, en, ready, en_expected, ready_expected);
        end
    endtask

    task automatic expect_within(input real value, input real low, input real high, input string step);
        if (!(value >= low && value <= high)) begin
            failures++;
            $display("FAIL %0t ps %s: %g V not in [%g, %g]", $time, step, value, low, high);
        end
    endtask

    // Every task starts and ends at a falling clock edge, where the inputs change.
    task automatic cycles(input int count, input logic en_expected, input logic ready_expected,
                          input string step);
        repeat (count) begin
            @(negedge clk);
            expect_outputs(en_expected, ready_expected, step);
        end
    endtask

    // START TO READY
    // Drives start for one edge and checks every edge until ready; returns at ready.
    task automatic wake(input int count);
        int edges = (count == 0) ? 1 : count;
        wake_cycles = count[COUNT_BITS-1:0];
        start = 1'b1;
        expect_outputs(1'b0, 1'b0, $sformatf("idle before start, count %0d", count));
        @(negedge clk);
        start = 1'b0;
        expect_outputs(1'b1, 1'b0, $sformatf("en on the edge that samples start, count %0d", count));
        cycles(edges - 1, 1'b1, 1'b0, $sformatf("waking, count %0d", count));
        cycles(1, 1'b1, 1'b1, $sformatf("ready %0d edges after en", edges));
    endtask

    task automatic sample();
        sampled = 1'b1;
        @(negedge clk);
        sampled = 1'b0;
        expect_outputs(1'b0, 1'b0, "en and ready fall on the edge that samples sampled");
    endtask

    // MODEL AT READY
    task automatic wake_model(input real vd);
        real outp_ready, outn_ready, outp_final, outn_final;
        string polarity = (vd > 0.0) ? "+" : "-";

        inp = VCM + vd / 2.0;
        inn = VCM - vd / 2.0;
        cycles(10, 1'b0, 1'b0, "idle before the model wakes");
        expect_within(outp - VCM, -SETTLED, SETTLED, {"disabled outp at vcm, vd ", polarity});

        wake(MODEL_WAKE);
        outp_ready = outp - VCM;
        outn_ready = outn - VCM;
        cycles(FINAL_WAIT, 1'b1, 1'b1, "ready held until sampled");
        outp_final = outp - VCM;
        outn_final = outn - VCM;

        if (vd > 0.0) begin
            expect_within(outp_final, STEP_LOW, STEP_HIGH, "final outp - vcm, vd +");
            expect_within(outn_final, -STEP_HIGH, -STEP_LOW, "final outn - vcm, vd +");
        end else begin
            expect_within(outp_final, -STEP_HIGH, -STEP_LOW, "final outp - vcm, vd -");
            expect_within(outn_final, STEP_LOW, STEP_HIGH, "final outn - vcm, vd -");
        end
        expect_within(outp_ready, outp_final - SETTLED, outp_final + SETTLED, {"outp settled at ready, vd ", polarity});
        expect_within(outn_ready, outn_final - SETTLED, outn_final + SETTLED, {"outn settled at ready, vd ", polarity});

        sample();
        cycles(SLEEP_WAIT, 1'b0, 1'b0, "idle while the model sleeps");
        expect_within(outp - VCM, -SETTLED, SETTLED, {"outp back at vcm after sampled, vd ", polarity});
        expect_within(outn - VCM, -SETTLED, SETTLED, {"outn back at vcm after sampled, vd ", polarity});
        inp = VCM;
        inn = VCM;
    endtask

    initial begin
        // RESET
        start = 1'b1;
        sampled = 1'b1;
        cycles(3, 1'b0, 1'b0, "held in reset with start");
        start = 1'b0;
        sampled = 1'b0;
        rst_n = 1'b1;

        // NOTHING WITHOUT START
        for (int k = 0; k < 8; k++) begin
            @(negedge clk);
            sampled = k[0];
            wake_cycles = COUNT_BITS'(k * 131);
            expect_outputs(1'b0, 1'b0, "no start");
        end
        sampled = 1'b0;

        // WAKE COUNTS
        wake(0);   sample();
        wake(1);   sample();
        wake(2);   sample();
        wake(3);   sample();
        wake(100); sample();
        wake(LARGEST);
        cycles(5, 1'b1, 1'b1, "ready held without sampled");
        sample();
        cycles(3, 1'b0, 1'b0, "idle after sampled");

        // START WHILE BUSY
        // A second start while waking and while ready must change nothing; start still high on
        // the edge that samples sampled must not restart the wake.
        wake_cycles = 10;
        start = 1'b1;
        @(negedge clk);
        expect_outputs(1'b1, 1'b0, "en on start, busy case");
        cycles(4, 1'b1, 1'b0, "start held while waking");
        start = 1'b0;
        cycles(2, 1'b1, 1'b0, "waking after the second start");
        start = 1'b1;
        cycles(3, 1'b1, 1'b0, "start again while waking");
        cycles(1, 1'b1, 1'b1, "ready 10 edges after the first start");
        cycles(3, 1'b1, 1'b1, "start held while ready");
        sampled = 1'b1;
        @(negedge clk);
        sampled = 1'b0;
        start = 1'b0;
        expect_outputs(1'b0, 1'b0, "en falls on sampled with start high");
        cycles(3, 1'b0, 1'b0, "idle after sampled with start high");

        // ASYNCHRONOUS RESET
        // Asserted a quarter period after a rising edge, so no edge is near.
        wake_cycles = 20;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles(5, 1'b1, 1'b0, "waking before reset");
        @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, "reset in the middle of a wake clears both at once");
        start = 1'b1;
        cycles(3, 1'b0, 1'b0, "held in reset after a wake");
        start = 1'b0;
        rst_n = 1'b1;
        cycles(30, 1'b0, 1'b0, "idle after reset");
        wake(4);
        @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        expect_outputs(1'b0, 1'b0, "reset while ready clears both at once");
        @(negedge clk);
        rst_n = 1'b1;
        cycles(3, 1'b0, 1'b0, "idle after reset while ready");
        wake(2);
        sample();

        // MODEL
        wake_model(VD);
        wake_model(-VD);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
