* Bit line precharge and equalize
.subckt precharge bl blb pch_b vmid vtop

* pull both lines to vtop
Xpre_bl bl pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores a write swing well inside the low clock phase at half the load on pch_b
Xpre_blb blb pch_b vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xpre_bl

* equalize the pair
Xeq bl pch_b blb vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only removes the residue between the lines

.ends precharge
