* Replica column and access timing
.subckt replica wle en_d wr pch_b sae done vmid vtop

* drive the replica word line
* The driver copies the row decoder's word-line driver. Its load is the four
* discharging cells, the gate load of four more and a full word line of wire, so
* rwl leads a real word line slightly and takes up part of the sae driver delay.
Xrwd_pa rwl_b wle vtop vtop sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the word-line driver
Xrwd_pb rwl_b vtop vtop vtop sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrwd_na rwl_b wle rwd_s vmid sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xrwd_nb rwd_s vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xrwi_p rwl rwl_b vtop vtop sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the word-line driver
Xrwi_n rwl rwl_b vmid vmid sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xrwl_on vmid rwl vmid vmid sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four access gates on a low cell node
Xrwl_off vtop rwl vtop vmid sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four access gates on a high cell node

* discharge rbl
Xon0 rbl vtop rwl vmid vtop bitcell
Xon1 rbl vtop rwl vmid vtop bitcell
Xon2 rbl vtop rwl vmid vtop bitcell
Xon3 rbl vtop rwl vmid vtop bitcell

* load rbl like a real bit line
Xoff4 rbl vtop vmid vmid vtop bitcell
Xoff5 rbl vtop vmid vmid vtop bitcell
Xoff6 rbl vtop vmid vmid vtop bitcell
Xoff7 rbl vtop vmid vmid vtop bitcell
Xoff8 rbl vtop vmid vmid vtop bitcell
Xoff9 rbl vtop vmid vmid vtop bitcell
Xoff10 rbl vtop vmid vmid vtop bitcell
Xoff11 rbl vtop vmid vmid vtop bitcell
Xoff12 rbl vtop vmid vmid vtop bitcell
Xoff13 rbl vtop vmid vmid vtop bitcell
Xoff14 rbl vtop vmid vmid vtop bitcell
Xoff15 rbl vtop vmid vmid vtop bitcell

* precharge rbl
Xpre rbl pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in the precharge cell

* detect the fall of rbl
Xdet_p rdet rbl vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, trips early in the fall of rbl
Xdet_n rdet rbl vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable sae on reads only
Xwrinv_p wr_b wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwrinv_n wr_b wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsen_pa sae_b rdet vtop vtop sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xsen_pb sae_b wr_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xsen_na sae_b rdet sen_s vmid sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ series pair, fast fall of sae_b
Xsen_nb sen_s wr_b vmid vmid sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xsae_p sae sae_b vtop vtop sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four sense amplifiers and the wire across the macro
Xsae_n sae sae_b vmid vmid sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* refresh the discharging cells
* rbl is pulled to vmid during a write, after sae, and on a read that is still
* open when the write timer ends. This writes 0 into every discharging cell, so
* cells found holding 1 at power-up are corrected and such a read still ends.
Xrf_pe rfr_b wle vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrf_pw rf_s1 wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_ps rf_s2 sae rf_s1 vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_pt rfr_b wdel rf_s2 vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_ne rfr_b wle rf_s3 vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_nw rf_s3 wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_ns rf_s3 sae vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_nt rf_s3 wdel vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrfi_p rfr rfr_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrfi_n rfr rfr_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrf_pull rbl rfr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ writes the cells through their access devices

* time the write pulse
* From the rise of en_d to the fall of wle this takes about 1.05 ns at tt and 1.5 ns at ss.
Xwt1_p wt1 en_d vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channels set the delay
Xwt1_n wt1 en_d vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwt2_p wt2 wt1 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt2_n wt2 wt1 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwt3_p wt3 wt2 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt3_n wt3 wt2 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwt4_p wt4 wt3 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt4_n wt4 wt3 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwt5_p wt5 wt4 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt5_n wt5 wt4 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwt6_p wdel wt5 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt6_n wdel wt5 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwg_pa wtrig_b wdel vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwg_pb wtrig_b wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwg_na wtrig_b wdel wg_s vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwg_nb wg_s wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwgi_p wtrig wtrig_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwgi_n wtrig wtrig_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch done
* Set by sae or the write timer and cleared only by the fall of en_d, so done can
* never drop while en_d is high and restart the word-line pulse.
Xdn_pe done_b en_d vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_ps done_b sae dn_s1 vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_pw dn_s1 wtrig dn_s2 vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_pd dn_s2 done vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_ne done_b en_d dn_s3 vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_ns dn_s3 sae vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_nw dn_s3 wtrig vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_nd dn_s3 done vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone_p done done_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the row decoder's wle gate
Xdone_n done done_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* add local wire loads
Cw_rbl rbl vmid 8f
Cw_rwl rwl vmid 6f
Cw_rwl_b rwl_b vmid 0.3f
Cw_rdet rdet vmid 0.3f
Cw_wr_b wr_b vmid 0.3f
Cw_sae_b sae_b vmid 0.3f
Cw_rfr_b rfr_b vmid 0.3f
Cw_rfr rfr vmid 0.3f
Cw_wtrig_b wtrig_b vmid 0.3f
Cw_wtrig wtrig vmid 0.3f
Cw_done_b done_b vmid 0.3f

.ends replica
