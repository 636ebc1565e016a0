* Down crossing cell

.subckt ls_dn in out stk stk_b stk_t stk_tb vss vdd vmid vtop

* Drive both shields
XI1P drive_neg in vtop vtop sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 5x, drives the coupling capacitor and the shield
XI1N drive_neg in vmid vmid sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ absorbs the charge the capacitor returns on release
XI2P drive_pos drive_neg vtop vtop sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ as XI1P
XI2N drive_pos drive_neg vmid vmid sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as XI1N

* Shield PMOS, own n-well tied to the source
XSN shield_neg vmid drive_neg drive_neg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x, its current during the edge trims the coupling shortfall
XSP shield_pos vmid drive_pos drive_pos sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matched to XSN

* Couple each shield drain to its source
* An idle drain rests at 0 V, a domain below its source. The capacitor moves it
* up with the source edge instead of after it, so the shield, clamp and pull-up
* never see much more than VDD. The down drain carries more load than the up
* one, hence the larger capacitor.
XMN shield_neg drive_neg sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 76 fF, bottom plate on the drive
XMP shield_pos drive_pos sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ matched to XMN

* Clamps, isolated p-well tied to the latch node
XCN shield_neg vdd latch_neg latch_neg sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, discharges a released shield node before the pull-up conducts
XCP shield_pos vdd latch_pos latch_pos sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XCN

* Pull-ups from the shield nodes
XDN vdd shield_neg latch_neg latch_neg sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard Vt, turns on after the clamp on a released latch node
XDP vdd shield_pos latch_pos latch_pos sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XDN

* Latch
XLN latch_neg latch_pos vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small and long, must lose to the pull-up in flat mode too
XLP latch_pos latch_neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XLN

* Keepers to vdd
XKN latch_neg latch_pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ finishes the rise to vdd once the other side is down
XKP latch_pos latch_neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XKN

* Shifter output stage
* A NAND with stk in place of an inverter holds shift_neg at vdd in flat mode.
* There the idle mux gate leaves it lightly loaded, and the channel charge of the
* LVT PMOS would kick it above vdd on every fast edge of the latch. The stack node
* is held at vdd in flat mode for the same reason.
XON shift_neg latch_pos output_series vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ late trip on the falling latch node
XOS output_series stk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with XON
XOP shift_neg latch_pos vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ LVT and wide, trips early on the falling latch node
XOQ shift_neg stk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ absorbs the kick of XOP in flat mode
XOH output_series stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load

* Bypass gates in the top domain
XTAN pass_pos stk_tb drive_pos vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat-mode path, four pass gates in series
XTAP pass_pos stk_t drive_pos vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XTBN pass_neg stk_tb drive_neg vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XTBP pass_neg stk_t drive_neg vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN

* Hold the shared nodes at vmid when stacked
XHAP pass_pos stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHAN pass_neg stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHAP

* Bypass clamps, isolated p-well tied to the receiving side
XBCP clamp_pos vdd pass_pos clamp_pos sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes a full low, stops a high a threshold below vdd
XBCN clamp_neg vdd pass_neg clamp_neg sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XBCP

* Hold the clamp outputs when stacked
* As in the up cell, these are bottom PMOS to vdd, switched by the same detector
* half as the bottom gates that can pull them to 0 V.
XHCP clamp_pos stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHCN clamp_neg stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHCP

* Bypass gates in the bottom domain
XRAN restore_pos stk_b clamp_pos vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XRAP restore_pos stk clamp_pos vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XRBN restore_neg stk_b clamp_neg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XRBP restore_neg stk clamp_neg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN

* Restorer
XEP restore_pos restore_neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the falling side must win through three gates
XEN restore_neg restore_pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XEP
XHEP restore_pos stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHEN restore_neg stk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHEP

* Output mux
XMSN mux_neg stk shift_neg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMSP mux_neg stk_b shift_neg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMBN mux_neg stk_b restore_neg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path
XMBP mux_neg stk restore_neg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path

* Output inverter
XUN out mux_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit pin buffer and its wire
XUP out mux_neg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* Wire loads
Cw_shield_neg shield_neg vss 0.5f
Cw_shield_pos shield_pos vss 0.5f
Cw_latch_neg latch_neg vss 0.5f
Cw_latch_pos latch_pos vss 0.5f
Cw_pass_neg pass_neg vss 0.5f
Cw_pass_pos pass_pos vss 0.5f
Cw_shift_neg shift_neg vss 0.5f
Cw_mux_neg mux_neg vss 0.5f

.ends ls_dn
