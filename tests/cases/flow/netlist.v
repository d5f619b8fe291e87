module enkfab_logic (ref_clk, div_clk, lor);
 input ref_clk;
 input div_clk;
 output lor;

 wire _000_;
 sky130_fd_sc_hd__dfrtp_1 \regs.ratio[0]$_DFF_PN1_  (.CLK(clknet_leaf_3_ref_clk),
    .D(_000_),
    .RESET_B(net12),
    .Q(ratio[0]));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_ref_clk (.A(ref_clk),
    .X(clknet_0_ref_clk));
 sky130_fd_sc_hd__buf_6 output36 (.A(net36),
    .X(lor));
endmodule
