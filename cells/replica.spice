* Replica column and access timing
.subckt replica wle en_d wr pch_b sae done vmid vtop

* drive the replica word line
* The path copies the row decoder from wle to a word line, with its low
* predecoder NAND3, the predecode line and the word-line NAND2 and inverter.
* The replica word line carries the four discharging cells, the gate load of
* two more and the array's word-line wire, so it rises a little before a real
* word line. That head start takes up part of the detector and sae driver delay.
* The word-line NAND2 takes wr_b where the real one takes the high predecode
* line, so rwl and rbl stay still during a write.
Xrpd_pa rpa_b vtop vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the low predecoder NAND3
Xrpd_pb rpa_b vtop vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpd_pc rpa_b wle vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpd_na rpa_b vtop rpd_s1 vmid sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xrpd_nb rpd_s1 vtop rpd_s2 vmid sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xrpd_nc rpd_s2 wle vmid vmid sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xrpi_p rpa rpa_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of the predecode line driver
Xrpi_n rpa rpa_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrpl_n vtop rpa vtop vmid sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three more word-line NAND2 inputs
Xrpl_p vtop rpa vtop vtop sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three more word-line NAND2 inputs
Xrwd_pa rwl_b rpa vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the word-line NAND2
Xrwd_pb rwl_b wr_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wr_b in place of the static high-predecode input
Xrwd_na rwl_b rpa rwd_s vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrwd_c rwd_s vtop rwd_s vmid sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack node when wr_b falls with rpa low
Xrwd_nb rwd_s wr_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrwi_p rwl rwl_b vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the word-line inverter
Xrwi_n rwl rwl_b vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrwl_on vmid rwl vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two access gates on a low cell node
Xrwl_off vtop rwl vtop vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two access gates on a high cell node

* discharge rbl
* Each discharging cell is a bit cell whose rbl-side node is tied low by its
* pull-down with the gate on vtop, so it reads 0 from power-up on and needs no
* refresh. The blb-side access device stays as a gate load on rwl.
Xon0_pg rbl rwl on0 vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bit cell's access device
Xon0_pd on0 vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the bit cell's pull-down
Xon0_pb vtop rwl vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ blb-side access device on vtop
Xon1_pg rbl rwl on1 vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon1_pd on1 vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon1_pb vtop rwl vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon2_pg rbl rwl on2 vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon2_pd on2 vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon2_pb vtop rwl vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon3_pg rbl rwl on3 vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xon3_pd on3 vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon3_pb vtop rwl vtop vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
Xpre rbl pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in the precharge cell

* detect the fall of rbl
Xdet_p rdet rbl vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, trips early in the fall of rbl
Xdet_n rdet rbl vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable sae on reads only
Xwrinv_p wr_b wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwrinv_n wr_b wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsen_pa sae_b rdet vtop vtop sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xsen_pb sae_b wr_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xsen_na sae_b rdet sen_s vmid sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ series pair, fast fall of sae_b
Xsen_c sen_s vtop sen_s vmid sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack node when wr_b falls with rdet low
Xsen_nb sen_s wr_b vmid vmid sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xsae_p sae sae_b vtop vtop sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ four sense amplifiers (5.8 um of gate each) and the wire across the macro
Xsae_n sae sae_b vmid vmid sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* hold rbl at vmid after sae
* Once rbl is down, the channel charge of the four access devices would kick
* it 0.2 V below vmid as rwl falls. The pull-down holds it from sae until a
* gate after rwl has fallen. sae sits above rwl in the stack, so the stack
* node is at vmid only while rwl is high.
Xrf_pe rfr_b rwl vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrf_ps rfr_b sae vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrf_ns rfr_b sae rf_s vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrf_ne rf_s rwl vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrfi_p rfr rfr_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrfi_n rfr rfr_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrf_pull rbl rfr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* time the write pulse
* Short inverters into MOS capacitors set the delay. Long-channel inverters were
* tried first and their channel charge coupled each input edge 0.3 V past the
* rails of the next node. The first stage is a NAND with wr, so the chain
* stays still on reads.
Xwt1_p wt1 en_d vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt1_q wt1 wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the chain still on reads
Xwt1_n wt1 en_d wt_s vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the unit width
Xwt1_c wt_s vtop wt_s vmid sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the stack node when wr falls with en_d low
Xwt1_m wt_s wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwc1_n vmid wt1 vmid vmid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 12 fF over the upper half of the swing
Xwc1_p vtop wt1 vtop vtop sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 12 fF over the lower half of the swing
Xwt2_p wt2 wt1 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt2_n wt2 wt1 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwc2_n vmid wt2 vmid vmid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwc2_p vtop wt2 vtop vtop sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwt3_p wt3 wt2 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt3_n wt3 wt2 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwc3_n vmid wt3 vmid vmid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwc3_p vtop wt3 vtop vtop sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwt4_p wt4 wt3 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt4_n wt4 wt3 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwc4_n vmid wt4 vmid vmid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwc4_p vtop wt4 vtop vtop sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwt5_p wt5 wt4 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt5_n wt5 wt4 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwc5_n vmid wt5 vmid vmid sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwc5_p vtop wt5 vtop vtop sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xwt6_p wdel wt5 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwt6_n wdel wt5 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwg_pa wtrig_b wdel vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwg_pb wtrig_b wr vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwg_na wtrig_b wdel wg_s vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwg_c wg_s vtop wg_s vmid sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwg_nb wg_s wr vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwgi_p wtrig wtrig_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xwgi_n wtrig wtrig_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch done
* Set by sae or the write timer and cleared only by the fall of en_d, so done can
* never drop while en_d is high and restart the word-line pulse.
Xdn_pe done_b en_d vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_ps done_b sae dn_s1 vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_pw dn_s1 wtrig dn_s2 vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_c1 dn_s1 vmid dn_s1 vtop sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_c2 dn_s2 vmid dn_s2 vtop sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdn_pd dn_s2 done vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_ne done_b en_d dn_s3 vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_ns dn_s3 sae vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_nw dn_s3 wtrig vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn_nd dn_s3 done vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn_c3 dn_s3 vtop dn_s3 vmid sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, the node swings every cycle; halves the dip that the falling en_d, done and wtrig couple in while en_d is low
Xdone_p done done_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the row decoder's wle gate
Xdone_n done done_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* add local wire loads
Cw_rbl rbl vmid 8f
Cw_rpa_b rpa_b vmid 0.3f
Cw_rpa rpa vmid 8f
Cw_rwl_b rwl_b vmid 0.3f
Cw_rwl rwl vmid 6f
Cw_rdet rdet vmid 0.3f
Cw_wr_b wr_b vmid 0.3f
Cw_sae_b sae_b vmid 0.3f
Cw_rfr_b rfr_b vmid 0.3f
Cw_rfr rfr vmid 0.3f
Cw_wtrig_b wtrig_b vmid 0.3f
Cw_wtrig wtrig vmid 0.3f
Cw_done_b done_b vmid 0.3f

.ends replica
