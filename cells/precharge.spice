* Bit line precharge and equalize
.subckt precharge bl blb pch_b vmid vtop

* pull both lines to vtop
Xpre_bl bl pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a full write swing in well under 1 ns
Xpre_blb blb pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a full write swing in well under 1 ns

* equalize the pair
Xeq bl pch_b blb vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only removes the residue between the lines

.ends precharge
