* Mode detector

.subckt mode_detect snd snd_b rel rel_b sel sel_b snd_t snd_tb rel_t rel_tb sel_t sel_tb vss vdd vmid vtop

* Sense vmid in the bottom domain, late stage
* A ratioed inverter trips a little above the LVT threshold, so the receiving
* side of a down crossing takes the shifter well before vmid reaches VDD/2,
* where a bypassed level would read wrong. It draws current only while vmid
* ramps.
XBN flat vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT and wide, rising threshold 0.49 V to 0.59 V over the corners
XBP flat vmid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, sets the falling threshold
XBH flat stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only in flat mode, gives about 0.15 V of hysteresis
XSN stk flat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the delay and the two gates
XSP stk flat vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* Sense vmid in the bottom domain, early stage
* Both devices are LVT, so the stage has no dead band at 1.62 V and -40 C. It
* trips near VDD less the PMOS threshold, above the late stages of both halves,
* so the sending side of an up crossing opens before its receiving side lets go.
XEN flat_e vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the threshold against XEP
XEP flat_e vmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falling threshold 0.84 V to 1.45 V over the corners
XEH flat_e snd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only once flat, 30 mV to 80 mV of hysteresis
XNSN snd flat_e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bypass gates of every up crossing
XNSP snd flat_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XNBN snd_b snd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNSN
XNBP snd_b snd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNSP

* Delay the late stage
* The receiving side lets go of its holders at once and moves its mux a delay
* later, and on the way back moves its mux at once and holds again a delay
* later, so that the mux never takes a restored node before it has settled.
* Each stage charges a MIM capacitor, which also keeps the gate-drain coupling
* of the next gates from kicking the slow node past its rail.
XD1N stk_d1 stk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with XCD1, about 5 ns a stage at ss
XD1P stk_d1 stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XD1N
XCD1 stk_d1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
XD2N stk_d stk_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD1N
XD2P stk_d stk_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XD1N
XCD2 stk_d vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCD1

* Release while either says flat
XRN1 released stk released_series vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND of stk and its delayed copy, narrow to couple little into the stack node
XRN2 released_series stk_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRN1
XRC vss released_series vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitance on the stack node, which floats while both inputs are low
XRP1 released stk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XRN1
XRP2 released stk_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XRN1
XRSN rel released vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holders and restore gates of every down crossing
XRSP rel released vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XRBN rel_b rel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRSN
XRBP rel_b rel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XRSP

* Select the bypass while both say flat
XLN1 bypass stk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR of stk and its delayed copy
XLN2 bypass stk_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLN1
XLP1 bypass stk bypass_series vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLN1
XLP2 bypass_series stk_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLN1
XLC vdd bypass_series vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRC, for the stack node of this NOR
XLSN sel bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mux and output NAND of every down crossing
XLSP sel bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XLBN sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XLSN
XLBP sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XLSP

* Sense vdd in the top domain, late stage
* Mirror of the bottom half. The LVT PMOS sees vtop minus vdd, which is vmid
* plus the rail error.
XTP stacked vdd vtop vtop sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT and wide, rising threshold 0.14 V (fs, 85 C) to 0.65 V (ss, -40 C)
XTN stacked vdd vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, sets the falling threshold
XTH stacked stk_tb vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only in flat mode, hysteresis
XTBN stk_tb stacked vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one inverter and the feedback gate
XTBP stk_tb stacked vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
XTTN stk_t stk_tb vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the delay and the two gates
XTTP stk_t stk_tb vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* Sense vdd in the top domain, early stage
* Mirror of the bottom early stage, for the sending side of a down crossing.
XUN stacked_e vdd vmid vmid sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ falling threshold 1.07 V to 1.34 V over the corners
XUP stacked_e vdd vtop vtop sky130_fd_pr__pfet_01v8_lvt w=1.68 l=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weaker, sets the threshold against XUN
XUH stacked_e snd_tb vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only once flat, 20 mV to 120 mV of hysteresis
XWBN snd_tb stacked_e vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bypass gates of every down crossing
XWBP snd_tb stacked_e vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XWTN snd_t snd_tb vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XWBN
XWTP snd_t snd_tb vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XWBP

* Delay the late stage
XF1N stk_td1 stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD1N
XF1P stk_td1 stk_t vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XD1N
XCF1 stk_td1 vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCD1
XF2N stk_td stk_td1 vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XD1N
XF2P stk_td stk_td1 vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XD1N
XCF2 stk_td vmid sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as XCD1

* Release while either says flat
XQN1 released_t stk_t released_t_series vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRN1
XQN2 released_t_series stk_td vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRN1
XQC vmid released_t_series vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRC
XQP1 released_t stk_t vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XRN1
XQP2 released_t stk_td vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XRN1
XQSN rel_t released_t vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holders and restore gates of every up crossing
XQSP rel_t released_t vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XQBN rel_tb rel_t vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XQSN
XQBP rel_tb rel_t vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XQSP

* Select the bypass while both say flat
XMN1 bypass_t stk_t vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLN1
XMN2 bypass_t stk_td vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLN1
XMP1 bypass_t stk_t bypass_t_series vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLN1
XMP2 bypass_t_series stk_td vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLN1
XMC vtop bypass_t_series vtop vtop sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XLC
XMSN sel_t bypass_t vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output mux of every up crossing
XMSP sel_t bypass_t vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XMBN sel_tb sel_t vmid vmid sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMSN
XMBP sel_tb sel_t vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMSP

* Wire loads
Cw_flat flat vss 0.5f
Cw_flat_e flat_e vss 0.5f
Cw_stk stk vss 1f
Cw_stacked stacked vss 0.5f
Cw_stacked_e stacked_e vss 0.5f
Cw_stk_t stk_t vss 1f

.ends mode_detect
