* Act gate and limiter

* Inverter, bodies on the rails
.subckt ag_inv a y vdd vss wn=0.42 wp=0.84
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* NAND2 with its stack node held
* The keeper is gated by the complement of the top input, taken one gate earlier,
* so the node never floats while the top device is off.
.subckt ag_nand2 a a_b b y vdd vss wn=0.84 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMK mid a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only the stack node's junctions
Cw_mid mid vss 0.2f
.ends

* Transmission gate
.subckt ag_pass x y on on_b vdd vss
XMN x on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP x on_b y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Limiter stages
* The slow edge comes through a short switch from a long device on the rail side
* whose gate sits on the opposite rail. That device never switches, so no channel
* charge of its own reaches the output, and its channel capacitance holds the
* inner node when the switch turns off. The capacitor sets the delay, so the
* long device can stay at a length the kit bins.
.subckt ag_slow_fall a y vdd vss len=5 side=2
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the stage within 0.1 ns
XMS y a n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML n vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={len} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT narrows the spread over corners
Cw_n n vss 0.2f
XC y vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ about 8 fF
.ends

.subckt ag_slow_rise a y vdd vss len=5 side=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the stage within 0.1 ns
XMS y a p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML p vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l={len} ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as in ag_slow_fall
Cw_p p vss 0.2f
XC y vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ about 8 fF
.ends

.subckt act_gate clk ce act vdd vss

* Enable latch, open while the clock is low
* A deselect opens the latch on the falling clock edge, and Xopen then drives
* hold from 0 V to vdd in about 0.1 ns. That edge kicked the lightly loaded en
* 0.18 V above vdd before Xen's NMOS took it, so en carries a gate load that is
* inverted while en is high.
Xclk_b clk clk_b vdd vss ag_inv
Xce_b ce ce_b vdd vss ag_inv
Xopen ce_b hold clk_b clk vdd vss ag_pass
Xen hold en vdd vss ag_inv
XCen vss en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 3.5 fF while en is high
Xen_b en en_b vdd vss ag_inv
Xclose en_b hold clk clk_b vdd vss ag_pass
Cw_clk_b clk_b vss 0.5f
Cw_ce_b ce_b vss 0.3f
Cw_hold hold vss 0.3f
Cw_en en vss 0.3f
Cw_en_b en_b vss 0.3f

* Gated clock
* en sits on top so that its stack node has a keeper one gate ahead of it.
Xgclk_b en hold clk gclk_b vdd vss ag_nand2
Xgclk gclk_b gclk vdd vss ag_inv wn=0.84 wp=1.68
Cw_gclk_b gclk_b vss 0.3f
Cw_gclk gclk vss 1f

* Limiter line
* Each stage passes the rise of gclk on slowly and its fall at once, so the line
* clears within a few gate delays of the clock falling and a short low phase
* leaves no stale state in it. Three stages give 5.4 ns at tt.
Xs1 gclk s1 vdd vss ag_slow_fall
Xs2 s1 s2 vdd vss ag_slow_rise
Xs3 s2 s3 vdd vss ag_slow_fall
Xlive_b s3 live_b vdd vss ag_inv
Xlive live_b live vdd vss ag_inv
Cw_s1 s1 vss 0.3f
Cw_s2 s2 vss 0.3f
Cw_s3 s3 vss 0.3f
Cw_live_b live_b vss 0.3f
Cw_live live vss 0.3f

* Act driver
* gclk comes last and sits at the bottom of the stack, so live sits on top with
* its keeper one gate ahead and the keeper never fights the clock edge.
Xact_b live live_b gclk act_b vdd vss ag_nand2
Xact act_b act vdd vss ag_inv wn=1 wp=1.6 $ edges of the kit buf_2 into the crossing input and its wire
Cw_act_b act_b vss 0.3f
.ends
