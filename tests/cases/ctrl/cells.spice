* excerpt of the kit's cell SPICE
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR
+ COUT SUM
.ends
