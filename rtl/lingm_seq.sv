// Sequencer that wakes lingm for one sample, on the logic supply vdig.
module lingm_seq #(
    parameter int COUNT_BITS = 10
) (
    input  logic                  clk,
    input  logic                  rst_n,        // asynchronous, active low
    input  logic                  start,        // sample request
    input  logic                  sampled,      // sample taken, lingm may sleep
    input  logic [COUNT_BITS-1:0] wake_cycles,  // clock cycles from en to ready, 0 counts as 1
    output logic                  en,
    output logic                  ready
);

    typedef enum logic [1:0] {
        IDLE,
        WAKE,
        READY
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] remaining;

    // STATE AND COUNT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            remaining <= '0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state     <= WAKE;
                    remaining <= wake_cycles;
                end
                WAKE: if (remaining <= 1) state <= READY;
                      else remaining <= remaining - 1'b1;
                READY: if (sampled) state <= IDLE;
                default: state <= IDLE;
            endcase
        end
    end

    // OUTPUTS
    // Decoded from the state register, so neither output can glitch between edges.
    assign en    = (state != IDLE);
    assign ready = (state == READY);

endmodule
