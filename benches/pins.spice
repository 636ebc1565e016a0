* Pin drivers and output loads of the macro testbenches

* Input pins through kit buffers
* The clock gets a clock buffer; every other pin a buf_2 and the wire to the macro edge
.subckt pin_drive clk_a ce_a we_a row3_a row2_a row1_a row0_a col1_a col0_a din3_a din2_a din1_a din0_a
+ clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 vss vdd
xclk clk_a vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xce ce_a vss vss vdd vdd ce sky130_fd_sc_hd__buf_2
xwe we_a vss vss vdd vdd we sky130_fd_sc_hd__buf_2
xrow0 row0_a vss vss vdd vdd row0 sky130_fd_sc_hd__buf_2
xrow1 row1_a vss vss vdd vdd row1 sky130_fd_sc_hd__buf_2
xrow2 row2_a vss vss vdd vdd row2 sky130_fd_sc_hd__buf_2
xrow3 row3_a vss vss vdd vdd row3 sky130_fd_sc_hd__buf_2
xcol0 col0_a vss vss vdd vdd col0 sky130_fd_sc_hd__buf_2
xcol1 col1_a vss vss vdd vdd col1 sky130_fd_sc_hd__buf_2
xdin0 din0_a vss vss vdd vdd din0 sky130_fd_sc_hd__buf_2
xdin1 din1_a vss vss vdd vdd din1 sky130_fd_sc_hd__buf_2
xdin2 din2_a vss vss vdd vdd din2 sky130_fd_sc_hd__buf_2
xdin3 din3_a vss vss vdd vdd din3 sky130_fd_sc_hd__buf_2
Cw_clk clk vss 10f
Cw_ce ce vss 5f
Cw_we we vss 5f
Cw_row0 row0 vss 5f
Cw_row1 row1 vss 5f
Cw_row2 row2 vss 5f
Cw_row3 row3 vss 5f
Cw_col0 col0 vss 5f
Cw_col1 col1 vss 5f
Cw_din0 din0 vss 5f
Cw_din1 din1 vss 5f
Cw_din2 din2 vss 5f
Cw_din3 din3 vss 5f
.ends

* Output loads
* Each dout pin drives a kit inverter through 10 fF of wire
.subckt dout_load dout0 dout1 dout2 dout3 vss vdd
xload0 dout0 vss vss vdd vdd sink0 sky130_fd_sc_hd__inv_2
xload1 dout1 vss vss vdd vdd sink1 sky130_fd_sc_hd__inv_2
xload2 dout2 vss vss vdd vdd sink2 sky130_fd_sc_hd__inv_2
xload3 dout3 vss vss vdd vdd sink3 sky130_fd_sc_hd__inv_2
Cw_dout0 dout0 vss 10f
Cw_dout1 dout1 vss 10f
Cw_dout2 dout2 vss 10f
Cw_dout3 dout3 vss 10f
.ends
