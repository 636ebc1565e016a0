* Down crossing cell

.subckt ls_dn in out snd snd_b rel rel_b sel sel_b vss vdd vmid vtop

* Square the input edge
* As in the up cell, the feedback inverter keeps the drive edges fast for any
* input transition.
XQ1P input_b in vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ overpowers XQ3 by about four
XQ1N input_b in vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XQ1P
XQ2P sense input_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ closes the loop and drives XI1 and XSB
XQ2N sense input_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XQ2P
XQ3P input_b sense vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, sets the hysteresis
XQ3N input_b sense vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XQ3P

* Drive both sides
* As in the up cell, drive_pos is taken from sense through an inverter of its
* own.
XSBP sense_b sense vtop vtop sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives only the XI2 gates, wide as in the up cell
XSBN sense_b sense vmid vmid sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ balanced edges
XI1P drive_neg sense vtop vtop sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as in the up cell
XI1N drive_neg sense vmid vmid sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ balanced edges
XI2P drive_pos sense_b vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in the up cell
XI2N drive_pos sense_b vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced edges

* Couple each drive to its latch node
* Drive minus latch node rests at VDD in both states when stacked, as in the
* up cell.
XMN latch_neg drive_neg sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 165 fF, bottom plate on the drive, as in the up cell
XMP latch_pos drive_pos sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ matched to XMN

* Shield PMOS, own n-well tied to the source
XSN shield_neg vmid drive_neg drive_neg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ static path, sets the time to correct a wrong latch at ss
XSP shield_pos vmid drive_pos drive_pos sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to XSN

* Clamps, isolated p-well tied to the latch node
XCN shield_neg vdd latch_neg latch_neg sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ LVT, so a static correction lifts the latch node well past the latch threshold
XCP shield_pos vdd latch_pos latch_pos sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XCN

* Pull-ups from the shield nodes
XDN vdd shield_neg latch_neg latch_neg sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ finishes a static correction against the larger capacitor
XDP vdd shield_pos latch_pos latch_pos sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matched to XDN

* Latch
XLN latch_neg latch_pos vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, it fights the pulled side, so it is held near the latch PMOS of the up cell
XLP latch_pos latch_neg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XLN
XKN latch_neg latch_pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLN
XKP latch_pos latch_neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XKN

* Flat-mode pull-ups
* Mirror of the up cell. The restored bypass nodes rest at vdd whenever stacked.
XFN latch_neg restore_pos vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ beats the long latch NMOS with VDD of drive
XFP latch_pos restore_neg vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to XFN

* Shifter output stage
* A NAND with sel in place of an inverter holds shift_neg at vdd in flat mode,
* where the idle mux leaves it lightly loaded and a fast latch edge would kick
* it above vdd. Its stack node is held at vdd in flat mode too.
XON shift_neg latch_pos output_series vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, wide for the read path at ss
XOS output_series sel vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ in series with XON
XOP shift_neg latch_pos vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the falling latch node is slow to reach vss, so this PMOS trips the read path
XOQ shift_neg sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output in flat mode
XOH output_series sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load

* Bypass gates in the top domain
* The selects are ordered as in the up cell, with the sending side in the top
* domain.
XTAN pass_pos snd_b drive_pos vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat-mode path, four pass gates in series
XTAP pass_pos snd drive_pos vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XTBN pass_neg snd_b drive_neg vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XTBP pass_neg snd drive_neg vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN

* Hold the shared nodes at vmid when stacked
XHAP pass_pos snd vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHAN pass_neg snd vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHAP

* Bypass clamps, isolated p-well tied to the receiving side
XBCP clamp_pos vdd pass_pos clamp_pos sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes a full low, stops a high a threshold below vdd
XBCN clamp_neg vdd pass_neg clamp_neg sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XBCP

* Hold the clamp outputs when stacked
* As in the up cell, these are bottom PMOS to vdd, switched by the same detector
* half as the bottom gates that can pull them to 0 V.
XHCP clamp_pos rel_b clamp_pos_hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so its gate edge barely moves the held node
XHLP clamp_pos_hold vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on and weak, gives way to the clamp while the sending side is open and this side is held
XHCN clamp_neg rel_b clamp_neg_hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHCP
XHLN clamp_neg_hold vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHLP

* Bypass gates in the bottom domain
XRAN restore_pos rel_b clamp_pos vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XRAP restore_pos rel clamp_pos vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XRBN restore_neg rel_b clamp_neg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN
XRBP restore_neg rel clamp_neg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTAN

* Restorer
XEP restore_pos restore_neg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the falling side must win through three gates
XEN restore_neg restore_pos vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XEP
XHEP restore_pos rel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHEN restore_neg rel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHEP

* Output mux
XMSN mux_neg sel shift_neg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMSP mux_neg sel_b shift_neg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMBN mux_neg sel_b restore_neg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path
XMBP mux_neg sel restore_neg vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path

* Output inverter
XUN out mux_neg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kit pin buffer and its wire
XUP out mux_neg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

.ends ls_dn
