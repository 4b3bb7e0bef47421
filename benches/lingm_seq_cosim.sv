// lingm_seq with its ports packed into one input and one output vector for ngspice's d_cosim.
module lingm_seq_cosim (
    input  logic [11:0] pins_in,   // clk, rst_n, start, sampled, wake_cycles[7:0], MSB first
    output logic [1:0]  pins_out   // en, ready
);

    lingm_seq #(
        .COUNT_BITS(8)
    ) sequencer (
        .clk        (pins_in[11]),
        .rst_n      (pins_in[10]),
        .start      (pins_in[9]),
        .sampled    (pins_in[8]),
        .wake_cycles(pins_in[7:0]),
        .en         (pins_out[1]),
        .ready      (pins_out[0])
    );

endmodule
