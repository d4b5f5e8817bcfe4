.subckt skiaz_ctrl clk rst_n speed_req q speed result valid rise fall vdd vss
Xsync_0___DFF_PN0_ clk speed_req rst_n vss vss vdd vdd sync_0_ sky130_fd_sc_hd__dfrtp_1
Xoutput1 sync_0_ vss vss vdd vdd speed sky130_fd_sc_hd__clkbuf_1
.ends skiaz_ctrl
