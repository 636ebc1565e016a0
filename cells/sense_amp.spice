* Latch-type sense amplifier
.subckt sense_amp dl dlb sae dout vmid vtop

* fire on the rise of sae
Xtail tail sae vmid vmid sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets the resolve time, about 370 ps from sae to dout at ss

* compare dl and dlb
Xin_p x1 dl tail vmid sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, about 4 mV of the offset
Xin_n x2 dlb tail vmid sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, about 4 mV of the offset

* regenerate
* The threshold mismatch of the latch NMOS reaches the input at a gain of about
* 1.2, more than that of the input pair. At 1.6 um2 each they keep the sigma
* near 6 mV, and their gate charge is still the largest load of outp and outn.
Xlat_np outn outp x1 vmid sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.6 um2, about 5.7 mV of the offset
Xlat_nn outp outn x2 vmid sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.6 um2, about 5.7 mV of the offset
Xlat_pp outn outp vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reaches the input at a gain below 0.1
Xlat_pn outp outn vtop vtop sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reaches the input at a gain below 0.1

* reset to vtop while sae is low
* The equalizer shares the charge between the two sides at once. Without it the
* rising losing side coupled the winning node 0.35 V above vtop through the wide
* latch NMOS at ff. x1 and x2 have no reset device of their own. They return
* through the latch NMOS to a threshold below vtop, which saves their charge
* from vtop on every read.
Xrst_op outp sae vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ has the whole low clock phase
Xrst_on outn sae vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ has the whole low clock phase
Xeq_out outp sae outn vtop sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer the latch nodes
* The hold latch must not load outn and outp unequally or kick back into them,
* because that alone moved the offset by several millivolts.
Xbn_p set outn vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbn_n set outn vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp_p rst outp vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbp_n rst outp vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold x1 and x2 at vmid once decided
* The input device on a data line that the cell pulls close to vmid cuts off
* while the word line is still up, and its x node floated 0.23 V below vmid at
* -40 C, under an off latch NMOS with vtop on its drain. Each hold is gated by
* the inverter of its own latch node, so it acts only after the decision. Its
* sae switch opens before the reset, because the input pair stays on across
* the precharged data lines and one hold would keep the other side from resetting.
Xhsw_x1 x1 sae hold_x1 vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little load on sae
Xhold_x1 hold_x1 rst vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little load on rst
Xhsw_x2 x2 sae hold_x2 vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little load on sae
Xhold_x2 hold_x2 set vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest device, little load on set

* hold dout while sae is low
Xhold_set dout_b set vmid vmid sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ overpowers the keeper
Xhold_rst dout rst vmid vmid sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ overpowers the keeper
Xkeep_p dout dout_b vtop vtop sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ also drives the down crossing
Xkeep_n dout dout_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeepb_p dout_b dout vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkeepb_n dout_b dout vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* add local wire loads
Cw_outp outp vmid 0.5f
Cw_outn outn vmid 0.5f
Cw_x1 x1 vmid 0.3f
Cw_x2 x2 vmid 0.3f
Cw_hold_x1 hold_x1 vmid 0.2f
Cw_hold_x2 hold_x2 vmid 0.2f
Cw_set set vmid 0.3f
Cw_rst rst vmid 0.3f
Cw_dout_b dout_b vmid 0.3f

.ends sense_amp
