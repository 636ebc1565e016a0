* Write driver
.subckt write_driver dl dlb din wle wr vmid vtop

* gate the enable with wr
Xen_p1 en_b wle vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_p2 en_b wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_n1 en_b wle en_s vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the unit width
Xen_c en_s vtop en_s vmid sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack node when an input falls with the other low
Xen_n2 en_s wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* invert the data
Xdin_p din_b din vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdin_n din_b din vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the dl pull-down for a 0
Xgl_p1 gl_s en_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair drives the 2 um pull-down in about 50 ps
Xgl_p2 gate_l din gl_s vtop sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xgl_c gl_s vmid gl_s vtop sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgl_n1 gate_l en_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgl_n2 gate_l din vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the dlb pull-down for a 1
Xgr_p1 gr_s en_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xgr_p2 gate_r din_b gr_s vtop sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xgr_c gr_s vmid gr_s vtop sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgr_n1 gate_r en_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgr_n2 gate_r din_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull the data lines to vmid
* One device on each line leaves no stack node between two off devices to float.
Xdrv_l dl gate_l vmid vmid sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges bit line and data line through the mux within the write pulse
Xdrv_r dlb gate_r vmid vmid sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges bit line and data line through the mux within the write pulse

* add local wire loads
Cw_en_b en_b vmid 0.5f
Cw_din_b din_b vmid 0.3f
Cw_gate_l gate_l vmid 0.3f
Cw_gate_r gate_r vmid 0.3f

.ends write_driver
