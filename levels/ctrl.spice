* Access controller
.subckt ctrl clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 act
+ row_q0 row_q1 row_q2 row_q3 col_q0 col_q1 din_q0 din_q1 din_q2 din_q3 wr_q vdd vss

* Pin wires
* d_cosim loads no node, so these estimates also hold the register pins that it
* stands for (1.5 fF for each clock and data pin).
Cw_clk clk vss 20f
Cw_ce ce vss 4f
Cw_we we vss 3f
Cw_row0 row0 vss 3f
Cw_row1 row1 vss 3f
Cw_row2 row2 vss 3f
Cw_row3 row3 vss 3f
Cw_col0 col0 vss 3f
Cw_col1 col1 vss 3f
Cw_din0 din0 vss 3f
Cw_din1 din1 vss 3f
Cw_din2 din2 vss 3f
Cw_din3 din3 vss 3f

* Sample pins
apins [%vd(clk vss) %vd(ce vss) %vd(we vss) %vd(row3 vss) %vd(row2 vss) %vd(row1 vss) %vd(row0 vss)
+ %vd(col1 vss) %vd(col0 vss) %vd(din3 vss) %vd(din2 vss) %vd(din1 vss) %vd(din0 vss)]
+ [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pin_sense
.model pin_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Registers in Icarus
* Vector nodes are listed most significant bit first, as ctrl_cosim packs them.
* A wrong order gives no error, only wrong or stuck outputs.
aregs [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d]
+ [row3_r row2_r row1_r row0_r col1_r col0_r din3_r din2_r din1_r din0_r wr_r] registers
.model registers d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl.vvp"] delay=1p

* Clock to output at its latest
* sky130_fd_sc_hd__dfxtp_1 CLK to Q from the kit Liberty sky130_fd_sc_hd__ss_n40C_1v60,
* interpolated at 0.13 ns clock slew (the slow-corner clock at this pin) and 4 fF
* load (buf_2 input and a short wire): rise 0.726 ns, fall 0.628 ns, with output
* transitions (20 to 80 %) of 0.105 ns rising and 0.051 ns falling. The bridge
* ramps linearly from 0 to 100 %, so its edges are those transitions over 0.6,
* and half an edge plus the two 1 ps bridges comes off each buffer delay.
aq_row3 row3_r row3_l clk_to_q
aq_row2 row2_r row2_l clk_to_q
aq_row1 row1_r row1_l clk_to_q
aq_row0 row0_r row0_l clk_to_q
aq_col1 col1_r col1_l clk_to_q
aq_col0 col0_r col0_l clk_to_q
aq_din3 din3_r din3_l clk_to_q
aq_din2 din2_r din2_l clk_to_q
aq_din1 din1_r din1_l clk_to_q
aq_din0 din0_r din0_l clk_to_q
aq_wr wr_r wr_l clk_to_q
.model clk_to_q d_buffer rise_delay=0.636n fall_delay=0.584n input_load=0
aflops [row3_l row2_l row1_l row0_l col1_l col0_l din3_l din2_l din1_l din0_l wr_l]
+ [%vd(row3_f vss) %vd(row2_f vss) %vd(row1_f vss) %vd(row0_f vss) %vd(col1_f vss) %vd(col0_f vss)
+ %vd(din3_f vss) %vd(din2_f vss) %vd(din1_f vss) %vd(din0_f vss) %vd(wr_f vss)] flop_q
* Registers read low until the first clock edge, so no crossing input starts at mid-rail.
.model flop_q dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=0 t_rise=0.175n t_fall=0.084n

* Output drivers
* buf_2 gives edges near 0.15 ns at ss into a crossing input and its wire.
xo_row3 row3_f vss vss vdd vdd row_q3 sky130_fd_sc_hd__buf_2
xo_row2 row2_f vss vss vdd vdd row_q2 sky130_fd_sc_hd__buf_2
xo_row1 row1_f vss vss vdd vdd row_q1 sky130_fd_sc_hd__buf_2
xo_row0 row0_f vss vss vdd vdd row_q0 sky130_fd_sc_hd__buf_2
xo_col1 col1_f vss vss vdd vdd col_q1 sky130_fd_sc_hd__buf_2
xo_col0 col0_f vss vss vdd vdd col_q0 sky130_fd_sc_hd__buf_2
xo_din3 din3_f vss vss vdd vdd din_q3 sky130_fd_sc_hd__buf_2
xo_din2 din2_f vss vss vdd vdd din_q2 sky130_fd_sc_hd__buf_2
xo_din1 din1_f vss vss vdd vdd din_q1 sky130_fd_sc_hd__buf_2
xo_din0 din0_f vss vss vdd vdd din_q0 sky130_fd_sc_hd__buf_2
xo_wr wr_f vss vss vdd vdd wr_q sky130_fd_sc_hd__buf_2
Cw_row_q3 row_q3 vss 4f
Cw_row_q2 row_q2 vss 4f
Cw_row_q1 row_q1 vss 4f
Cw_row_q0 row_q0 vss 4f
Cw_col_q1 col_q1 vss 4f
Cw_col_q0 col_q0 vss 4f
Cw_din_q3 din_q3 vss 4f
Cw_din_q2 din_q2 vss 4f
Cw_din_q1 din_q1 vss 4f
Cw_din_q0 din_q0 vss 4f
Cw_wr_q wr_q vss 4f

* Act
* act rises on the clock itself, ahead of the registered outputs, and drives its
* crossing's input and wire directly.
xact clk ce act vdd vss act_gate
Cw_act act vss 4f
.ends
