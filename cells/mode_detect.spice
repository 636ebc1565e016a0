* Mode detector

.subckt mode_detect stk stk_b stk_t stk_tb vss vdd vmid vtop

* Sense vmid in the bottom domain
* The rising threshold is kept near 0.9 V so that the bypass is off before vtop
* climbs far past VDD on a change to stacked.
XBN1 flat vmid bottom_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide input stack pulls the rising threshold down
XBN2 bottom_n vmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XBN1
XBN3 vdd flat bottom_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback, rising threshold about 0.9 V
XBP1 flat vmid bottom_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the falling threshold with XBP3
XBP2 bottom_p vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XBP1
XBP3 vss flat bottom_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong feedback, falling threshold about 0.6 V

* Buffer the bottom outputs
XSN stk flat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gates of every crossing
XSP stk flat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XSBN stk_b stk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSN
XSBP stk_b stk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSP

* Sense vdd in the top domain
* Mirror of the bottom half, so vdd falling to vmid trips it near the same vmid.
XTP1 stacked vdd top_p vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide input stack raises the falling threshold
XTP2 top_p vdd vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTP1
XTP3 vmid stacked top_p vtop sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback
XTN1 stacked vdd top_n vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the rising threshold with XTN3
XTN2 top_n vdd vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTN1
XTN3 vtop stacked top_n vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong feedback

* Buffer the top outputs
XTBN stk_tb stacked vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSN
XTBP stk_tb stacked vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSP
XTTN stk_t stk_tb vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSN
XTTP stk_t stk_tb vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSP

* Wire loads
Cw_flat flat vss 0.5f
Cw_stacked stacked vss 0.5f

.ends mode_detect
