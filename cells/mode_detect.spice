* Mode detector

.subckt mode_detect stk stk_b stk_t stk_tb vss vdd vmid vtop

* Sense vmid in the bottom domain
* A ratioed inverter trips a little above the LVT threshold, so the shifter is
* selected well before vmid reaches VDD/2, where a bypassed level would read
* wrong in the receiving domain. It draws current only while vmid ramps.
XBN flat vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT and wide, rising threshold 0.49 V to 0.59 V over the corners
XBP flat vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sets the falling threshold
XBH flat stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only in flat mode, gives about 0.15 V of hysteresis

* Buffer the bottom outputs
XSN stk flat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gates of every crossing
XSP stk flat vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XSBN stk_b stk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSN
XSBP stk_b stk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSP

* Sense vdd in the top domain
* Mirror of the bottom half. The LVT PMOS sees vtop minus vdd, which is vmid
* plus the rail error.
XTP stacked vdd vtop vtop sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT and wide, rising threshold 0.14 V (fs, 85 C) to 0.65 V (ss, -40 C)
XTN stacked vdd vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets the falling threshold
XTH stacked stk_tb vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only in flat mode, hysteresis

* Buffer the top outputs
XTBN stk_tb stacked vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSN
XTBP stk_tb stacked vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSP
XTTN stk_t stk_tb vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSN
XTTP stk_t stk_tb vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSP

* Wire loads
Cw_flat flat vss 0.5f
Cw_stacked stacked vss 0.5f

.ends mode_detect
