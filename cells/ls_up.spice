* Up crossing cell

.subckt ls_up in out stk stk_b stk_t stk_tb vss vdd vmid vtop

* Drive both shields
XI1N drive_neg in vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ 5x, drives the coupling capacitor and the shield
XI1P drive_neg in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ absorbs the charge the capacitor returns on release
XI2N drive_pos drive_neg vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as XI1N
XI2P drive_pos drive_neg vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as XI1P

* Shield NMOS, isolated p-well tied to the source
XSN shield_neg vdd drive_neg drive_neg sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only sinks the latch current once the capacitor has pulled the drain down
XSP shield_pos vdd drive_pos drive_pos sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XSN

* Couple each shield drain to its source
* An idle drain rests at vtop, a domain above its source. The capacitor moves it
* down with the source edge instead of after it, so the shield, clamp and
* pull-down never see much more than VDD. Its ratio to the drain node sets the
* excess.
XMN shield_neg drive_neg sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 53 fF, bottom plate on the drive
XMP shield_pos drive_pos sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to XMN

* Clamps, hot n-well tied to the latch node
XCN shield_neg vmid latch_neg latch_neg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, charges a released shield node before the pull-down conducts
XCP shield_pos vmid latch_pos latch_pos sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XCN

* Pull-downs from the shield nodes
XDN vmid shield_neg latch_neg latch_neg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ standard Vt, turns on after the clamp on a released latch node
XDP vmid shield_pos latch_pos latch_pos sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XDN

* Latch
XLN latch_neg latch_pos vtop vtop sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, must lose to the pull-down in flat mode too
XLP latch_pos latch_neg vtop vtop sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XLN

* Keepers to vmid
XKN latch_neg latch_pos vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ finishes the fall to vmid once the other side is up
XKP latch_pos latch_neg vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XKN

* Shifter output stage
XON shift_neg latch_pos vmid vmid sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ LVT and wide, trips low on the rising latch node
XOP shift_neg latch_pos vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, the falling latch node is fast

* Bypass gates in the bottom domain
XTAN pass_pos stk_b drive_pos vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ flat-mode path, four pass gates in series
XTAP pass_pos stk drive_pos vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XTBN pass_neg stk_b drive_neg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XTBP pass_neg stk drive_neg vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN

* Hold the shared nodes when stacked
* The holders are bottom PMOS to vdd, which is vmid in stacked mode. A top NMOS
* to vmid would put vtop on its gate while the bottom gate may still pull the
* node to 0 V, because the two detector halves never switch at the same instant.
XHAP pass_pos stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHAN pass_neg stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHAP

* Bypass clamps, hot n-well tied to the receiving side
XBCP clamp_pos vmid pass_pos clamp_pos sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes a full high, stops a low a threshold above vmid
XBCN clamp_neg vmid pass_neg clamp_neg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XBCP
XHCP clamp_pos stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHCN clamp_neg stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHCP

* Bypass gates in the top domain
XRAN restore_pos stk_tb clamp_pos vmid sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XRAP restore_pos stk_t clamp_pos vtop sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XRBN restore_neg stk_tb clamp_neg vmid sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XRBP restore_neg stk_t clamp_neg vtop sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN

* Restorer
XEP restore_pos restore_neg vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the rising side must win through three gates
XEN restore_neg restore_pos vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XEP
XHEP restore_pos stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHEN restore_neg stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHEP

* Output mux
XMSN mux_neg stk_t shift_neg vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMSP mux_neg stk_tb shift_neg vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMBN mux_neg stk_tb restore_neg vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path
XMBP mux_neg stk_t restore_neg vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path

* Output inverter
XUN out mux_neg vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 fF of wire plus a kit inverter
XUP out mux_neg vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* Wire loads
Cw_shield_neg shield_neg vss 0.5f
Cw_shield_pos shield_pos vss 0.5f
Cw_latch_neg latch_neg vss 0.5f
Cw_latch_pos latch_pos vss 0.5f
Cw_pass_neg pass_neg vss 0.5f
Cw_pass_pos pass_pos vss 0.5f
Cw_shift_neg shift_neg vss 0.5f
Cw_mux_neg mux_neg vss 0.5f

.ends ls_up
