* Up crossing cell

.subckt ls_up in out snd snd_b rel rel_b sel sel_b vss vdd vmid vtop

* Square the input edge
* The feedback inverter makes the input stage regenerate, so the drive edges
* stay fast for any input transition. The coupling below protects the shield
* only while the drive moves faster than the latch can hold its node.
XQ1N input_b in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overpowers XQ3 by about four
XQ1P input_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XQ1N
XQ2N sense input_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closes the loop and drives XI1 and XSB
XQ2P sense input_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XQ2N
XQ3N input_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, sets the hysteresis
XQ3P input_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XQ3N

* Drive both sides
* drive_pos is taken from sense through an inverter of its own, not from
* drive_neg, so that it lags drive_neg by one lightly loaded stage. While one
* drive waits for the other, the falling latch node is held up by its latch PMOS
* and lags its drive past the shield's span. input_b itself is not squared for
* slow input edges.
XSBN sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives only the XI2 gates, wide to keep drive_pos close behind drive_neg
XSBP sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ balanced edges
XI1N drive_neg sense vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ a little stronger than XI2, takes back part of the XSB stage
XI1P drive_neg sense vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ balanced edges
XI2N drive_pos sense_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the coupled latch node carries most of the capacitor load
XI2P drive_pos sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges

* Couple each drive to its latch node
* Both rest states hold VDD across the capacitor when stacked, so an edge moves
* no charge through it. It keeps latch node minus drive near VDD through the
* edge, and every device between them shares that span.
XMN latch_neg drive_neg sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 165 fF, bottom plate on the drive, ratio near 0.92 with the drawn latch wiring
XMP latch_pos drive_pos sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ matched to XMN

* Couple each shield drain to its drive
* Without it the drain reaches the falling latch node only through the clamp,
* and lags it by about 0.1 V in a fast edge, which the shield carries on top
* of vtop minus vdd.
XMHN shield_neg drive_neg sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM, about 10 fF
XMHP shield_pos drive_pos sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched to XMHN

* Shield NMOS, isolated p-well tied to the source
XSN shield_neg vdd drive_neg drive_neg sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LVT, turns on early in the falling edge and keeps its drain off the latch node
XSP shield_pos vdd drive_pos drive_pos sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XSN

* Clamps, hot n-well tied to the latch node
XCN shield_neg vmid latch_neg latch_neg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, the drain must follow the latch node within the edge
XCP shield_pos vmid latch_pos latch_pos sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XCN

* Pull-downs from the shield nodes
XDN vmid shield_neg latch_neg latch_neg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ corrects a wrong latch against the capacitor within 10 ns at ss; wider takes top-rail charge
XDP vmid shield_pos latch_pos latch_pos sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ matched to XDN

* Latch
XLN latch_neg latch_pos vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the coupling must overcome it
XLP latch_pos latch_neg vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XLN
XKN latch_neg latch_pos vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLN
XKP latch_pos latch_neg vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XKN

* Flat-mode pull-downs
* When flat, the clamp stops a threshold above vmid and the PMOS pull-down
* loses its drive, so these NMOS finish a static correction. Their gates are the
* restored bypass nodes, which rest at vmid whenever stacked.
XFN latch_neg restore_pos vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the latch PMOS with VDD of drive
XFP latch_pos restore_neg vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XFN

* Shifter output stage
XON shift_neg latch_pos vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the latch
XOP shift_neg latch_pos vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* Bypass gates in the bottom domain
* Each side has its own selects from the mode detector. The sending side (snd)
* opens first and closes last, the receiving side lets go of its holders (rel)
* next, and the mux (sel) moves last and returns first, so that neither path
* is selected while it carries a held level.
XTAN pass_pos snd_b drive_pos vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ flat-mode path, four pass gates in series
XTAP pass_pos snd drive_pos vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XTBN pass_neg snd_b drive_neg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XTBP pass_neg snd drive_neg vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN

* Hold the shared nodes when stacked
* The holders are bottom PMOS to vdd, which is vmid in stacked mode. A top NMOS
* to vmid would put vtop on its gate while the bottom gate may still pull the
* node to 0 V, because the two detector halves never switch at the same instant.
XHAP pass_pos snd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHAN pass_neg snd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHAP

* Bypass clamps, hot n-well tied to the receiving side
XBCP clamp_pos vmid pass_pos clamp_pos sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ passes a full high, stops a low a threshold above vmid
XBCN clamp_neg vmid pass_neg clamp_neg sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to XBCP
XHCP clamp_pos rel clamp_pos_hold vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so its gate edge barely moves the held node
XHLP clamp_pos_hold vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on and weak, gives way to the clamp while the sending side is open and this side is held
XHCN clamp_neg rel clamp_neg_hold vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHCP
XHLN clamp_neg_hold vtop vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHLP

* Bypass gates in the top domain
XRAN restore_pos rel_b clamp_pos vmid sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XRAP restore_pos rel clamp_pos vtop sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XRBN restore_neg rel_b clamp_neg vmid sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN
XRBP restore_neg rel clamp_neg vtop sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XTAN

* Restorer
XEP restore_pos restore_neg vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the rising side must win through three gates
XEN restore_neg restore_pos vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XEP
XHEP restore_pos rel vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only a junction load
XHEN restore_neg rel vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHEP

* Output mux
XMSN mux_neg sel shift_neg vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMSP mux_neg sel_b shift_neg vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked path
XMBN mux_neg sel_b restore_neg vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path
XMBP mux_neg sel restore_neg vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flat path

* Output inverter
XUN out mux_neg vmid vmid sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 10 fF of wire and one decoder input, sized for top-rail charge
XUP out mux_neg vtop vtop sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ balanced edges

.ends ls_up
