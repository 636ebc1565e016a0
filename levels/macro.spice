* StackSRAM macro

.include $ROOT/levels/ctrl.spice
.include $ROOT/levels/column_group.spice
.include $ROOT/levels/array.spice

.subckt stacksram clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vss vdd vmid vtop

* Controller, bottom domain
xctrl clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3
+ act row_q0 row_q1 row_q2 row_q3 col_q0 col_q1 din_q0 din_q1 din_q2 din_q3 wr_q vdd vss ctrl

* Mode detector
xmode snd snd_b rel rel_b sel sel_b snd_t snd_tb rel_t rel_tb sel_t sel_tb vss vdd vmid vtop mode_detect

* Up crossings
xup_act act act_t snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row0 row_q0 row_t0 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row1 row_q1 row_t1 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row2 row_q2 row_t2 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row3 row_q3 row_t3 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_col0 col_q0 col_t0 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_col1 col_q1 col_t1 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_din0 din_q0 din_t0 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_din1 din_q1 din_t1 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_din2 din_q2 din_t2 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_din3 din_q3 din_t3 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_wr wr_q wr_t snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up

* Array
xarray act_t row_t0 row_t1 row_t2 row_t3 col_t0 col_t1 din_t0 din_t1 din_t2 din_t3 wr_t
+ dout_t0 dout_t1 dout_t2 dout_t3 vmid vtop sram_array

* Down crossings
xdn0 dout_t0 dout_c0 snd_t snd_tb rel rel_b sel sel_b vss vdd vmid vtop ls_dn
xdn1 dout_t1 dout_c1 snd_t snd_tb rel rel_b sel sel_b vss vdd vmid vtop ls_dn
xdn2 dout_t2 dout_c2 snd_t snd_tb rel rel_b sel sel_b vss vdd vmid vtop ls_dn
xdn3 dout_t3 dout_c3 snd_t snd_tb rel rel_b sel sel_b vss vdd vmid vtop ls_dn

* Pin buffers
xpin0 dout_c0 vss vss vdd vdd dout0 sky130_fd_sc_hd__buf_4
xpin1 dout_c1 vss vss vdd vdd dout1 sky130_fd_sc_hd__buf_4
xpin2 dout_c2 vss vss vdd vdd dout2 sky130_fd_sc_hd__buf_4
xpin3 dout_c3 vss vss vdd vdd dout3 sky130_fd_sc_hd__buf_4

* Decoupling
xdecap vss vmid vtop decap

* Wire loads between blocks
* The crossings sit in one row beside the decoder; data and output lines run
* along the bit slices, and the mode lines reach all 16 crossings.
Cw_act_t act_t vmid 10f
Cw_row_t0 row_t0 vmid 10f
Cw_row_t1 row_t1 vmid 10f
Cw_row_t2 row_t2 vmid 10f
Cw_row_t3 row_t3 vmid 10f
Cw_col_t0 col_t0 vmid 10f
Cw_col_t1 col_t1 vmid 10f
Cw_din_t0 din_t0 vmid 12f
Cw_din_t1 din_t1 vmid 12f
Cw_din_t2 din_t2 vmid 12f
Cw_din_t3 din_t3 vmid 12f
Cw_wr_t wr_t vmid 10f
Cw_dout_t0 dout_t0 vmid 5f
Cw_dout_t1 dout_t1 vmid 5f
Cw_dout_t2 dout_t2 vmid 5f
Cw_dout_t3 dout_t3 vmid 5f
Cw_dout_c0 dout_c0 vss 5f
Cw_dout_c1 dout_c1 vss 5f
Cw_dout_c2 dout_c2 vss 5f
Cw_dout_c3 dout_c3 vss 5f
Cw_snd snd vss 20f
Cw_snd_b snd_b vss 20f
Cw_rel rel vss 20f
Cw_rel_b rel_b vss 20f
Cw_sel sel vss 20f
Cw_sel_b sel_b vss 20f
Cw_snd_t snd_t vmid 20f
Cw_snd_tb snd_tb vmid 20f
Cw_rel_t rel_t vmid 20f
Cw_rel_tb rel_tb vmid 20f
Cw_sel_t sel_t vmid 20f
Cw_sel_tb sel_tb vmid 20f
.ends
