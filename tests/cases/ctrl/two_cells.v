module skiaz_ctrl (clk,
    fall,
    q,
    result,
    rise,
    rst_n,
    speed,
    speed_req,
    valid);
 input clk;
 output fall;
 input q;
 output result;
 output rise;
 input rst_n;
 output speed;
 input speed_req;
 output valid;

 wire \sync[0] ;

 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(speed_req),
    .Q(\sync[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_1 output1 (.A(\sync[0] ),
    .X(speed));
 sky130_ef_sc_hd__decap_12 FILLER_0_12 ();
 sky130_ef_sc_hd__decap_12 FILLER_0_24 ();
endmodule
