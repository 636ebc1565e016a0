* Control-path testbench harness

.include $ROOT/levels/ctrl.spice
.include $ROOT/benches/pins.spice

* Decoder and replica with the bit slices as gate loads
* The gate loads sit where the bit slices put them. Each access device is split
* by the cell node behind it, on at vmid and off at vtop, and a column-select
* or precharge device has its channel at the bit-line level near vtop.
.subckt control_array act row0 row1 row2 row3 col0 col1 wr vmid vtop
xdecode act row0 row1 row2 row3 col0 col1 done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wle en_d pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b vmid vtop row_decoder
xreplica wle en_d wr pch_b sae done vmid vtop replica

* Word lines, 16 cells each
Xwl_on0 vmid wl0 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off0 vtop wl0 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on1 vmid wl1 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off1 vtop wl1 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on2 vmid wl2 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off2 vtop wl2 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on3 vmid wl3 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off3 vtop wl3 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on4 vmid wl4 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off4 vtop wl4 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on5 vmid wl5 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off5 vtop wl5 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on6 vmid wl6 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off6 vtop wl6 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on7 vmid wl7 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off7 vtop wl7 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on8 vmid wl8 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off8 vtop wl8 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on9 vmid wl9 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off9 vtop wl9 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on10 vmid wl10 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off10 vtop wl10 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on11 vmid wl11 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off11 vtop wl11 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on12 vmid wl12 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off12 vtop wl12 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on13 vmid wl13 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off13 vtop wl13 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on14 vmid wl14 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off14 vtop wl14 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_on15 vmid wl15 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwl_off15 vtop wl15 vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Column selects, two mux devices in each of four bit slices
Xcs_n0 vtop cs0 vtop vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcs_p0 vtop cs0_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcs_n1 vtop cs1 vtop vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcs_p1 vtop cs1_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcs_n2 vtop cs2 vtop vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcs_p2 vtop cs2_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcs_n3 vtop cs3 vtop vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcs_p3 vtop cs3_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Precharge, five cells of three devices in each bit slice
Xpch vtop pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=60 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Write-driver enables and sense-amplifier enables of the four bit slices
Xwle_p vtop wle vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwle_n vmid wle vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwr_p vtop wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwr_n vmid wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsae_n vmid sae vmid vmid sky130_fd_pr__nfet_01v8 w=4.84 l=0.15 m=4 ad=1.4 as=1.4 pd=10.3 ps=10.3
Xsae_p vtop sae vtop vtop sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 m=4 ad=0.53 as=0.53 pd=4.3 ps=4.3

* Wire loads, as in the array
Cw_wl0 wl0 vmid 6f
Cw_wl1 wl1 vmid 6f
Cw_wl2 wl2 vmid 6f
Cw_wl3 wl3 vmid 6f
Cw_wl4 wl4 vmid 6f
Cw_wl5 wl5 vmid 6f
Cw_wl6 wl6 vmid 6f
Cw_wl7 wl7 vmid 6f
Cw_wl8 wl8 vmid 6f
Cw_wl9 wl9 vmid 6f
Cw_wl10 wl10 vmid 6f
Cw_wl11 wl11 vmid 6f
Cw_wl12 wl12 vmid 6f
Cw_wl13 wl13 vmid 6f
Cw_wl14 wl14 vmid 6f
Cw_wl15 wl15 vmid 6f
Cw_pch_b pch_b vmid 10f
Cw_wle wle vmid 10f
Cw_sae sae vmid 8f
Cw_done done vmid 3f
Cw_en_d en_d vmid 3f
Cw_wr wr vmid 8f
Cw_cs0 cs0 vmid 6f
Cw_cs1 cs1 vmid 6f
Cw_cs2 cs2 vmid 6f
Cw_cs3 cs3 vmid 6f
Cw_cs0_b cs0_b vmid 6f
Cw_cs1_b cs1_b vmid 6f
Cw_cs2_b cs2_b vmid 6f
Cw_cs3_b cs3_b vmid 6f
.ends

* Macro without its data path
* Instance names follow the macro, so that its starting state and device names carry over.
.subckt stacksram_control clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 vss vdd vmid vtop
xctrl clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3
+ act row_q0 row_q1 row_q2 row_q3 col_q0 col_q1 din_q0 din_q1 din_q2 din_q3 wr_q vdd vss ctrl
xmode snd snd_b rel rel_b sel sel_b snd_t snd_tb rel_t rel_tb sel_t sel_tb vss vdd vmid vtop mode_detect
xup_act act act_t snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row0 row_q0 row_t0 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row1 row_q1 row_t1 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row2 row_q2 row_t2 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_row3 row_q3 row_t3 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_col0 col_q0 col_t0 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_col1 col_q1 col_t1 snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xup_wr wr_q wr_t snd snd_b rel_t rel_tb sel_t sel_tb vss vdd vmid vtop ls_up
xarray act_t row_t0 row_t1 row_t2 row_t3 col_t0 col_t1 wr_t vmid vtop control_array
xdecap vss vmid vtop decap

* Wire loads, as in the macro
Cw_act_t act_t vmid 10f
Cw_row_t0 row_t0 vmid 10f
Cw_row_t1 row_t1 vmid 10f
Cw_row_t2 row_t2 vmid 10f
Cw_row_t3 row_t3 vmid 10f
Cw_col_t0 col_t0 vmid 10f
Cw_col_t1 col_t1 vmid 10f
Cw_wr_t wr_t vmid 10f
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

* Pins from the digital pattern named apattern in the deck, through kit buffers
abridge [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d]
+ [clk_a ce_a we_a row3_a row2_a row1_a row0_a col1_a col0_a din3_a din2_a din1_a din0_a] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xdrive clk_a ce_a we_a row3_a row2_a row1_a row0_a col1_a col0_a din3_a din2_a din1_a din0_a
+ clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 vss vdd pin_drive
xmacro clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 vss vdd vmid vtop stacksram_control
