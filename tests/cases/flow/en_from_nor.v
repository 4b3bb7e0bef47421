module lingm_seq (clk,
    en,
    ready,
    rst_n,
    start,
    wake_cycles);
 input clk;
 output en;
 output ready;
 input rst_n;
 input start;
 input [1:0] wake_cycles;

 wire _000_;
 wire _001_;
 wire _002_;
 wire net1;
 wire net12;
 wire net13;
 wire clknet_0_clk;
 wire \remaining[0] ;

 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_dfrbpq_1 \en$_DFF_PN0_  (.RESET_B(net1),
    .D(_000_),
    .Q(net12),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \ready$_DFFE_PN0P_  (.RESET_B(net1),
    .D(_001_),
    .Q(net13),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \remaining[0]$_DFFE_PN0P_  (.RESET_B(net1),
    .D(wake_cycles[0]),
    .Q(\remaining[0] ),
    .CLK(clknet_0_clk));
 sg13g2_nor2_1 _010_ (.A(\remaining[0] ),
    .B(start),
    .Y(_000_));
 sg13g2_nor2_1 _011_ (.A(net12),
    .B(wake_cycles[1]),
    .Y(_001_));
 sg13g2_nor2_1 _012_ (.A(net12),
    .B(\remaining[0] ),
    .Y(_002_));
 sg13g2_buf_1 output12 (.A(_002_),
    .X(en));
 sg13g2_buf_1 output13 (.A(net13),
    .X(ready));
endmodule
