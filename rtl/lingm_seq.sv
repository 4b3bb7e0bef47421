// Sequencer that wakes lingm for one sample, clocked by the always-on domain on vdig.
module lingm_seq #(
    parameter int COUNT_BITS = 8
) (
    input  logic                  clk,          // always-on clock, 32.768 kHz to 8 MHz
    input  logic                  rst_n,        // asynchronous, active low
    input  logic                  start,        // sample request, held across one edge
    input  logic                  sampled,      // sample taken, or the wake abandoned
    input  logic [COUNT_BITS-1:0] wake_cycles,  // clock cycles from en to ready, 0 counts as 1
    output logic                  en,
    output logic                  ready
);

    logic [COUNT_BITS-1:0] remaining;

    // WAKE AND SAMPLE
    // en and ready are registers of their own rather than a decode of the count, so each
    // output is a flip-flop's Q and cannot glitch when several bits change on one edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            ready     <= 1'b0;
            remaining <= '0;
        end else if (!en) begin
            if (start) begin
                en        <= 1'b1;
                remaining <= wake_cycles;
            end
        end else if (sampled) begin
            en    <= 1'b0;
            ready <= 1'b0;
        end else if (!ready) begin
            if (remaining <= 1) ready <= 1'b1;
            else remaining <= remaining - 1'b1;
        end
    end

endmodule
