* Six-transistor bit cell
.subckt bitcell bl blb wl vmid vtop

* store the bit
Xpd_q q qb vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong against the long access device for read stability
Xpd_qb qb q vmid vmid sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong against the long access device for read stability
Xpu_q q qb vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the access device wins a write at every corner
Xpu_qb qb q vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the access device wins a write at every corner

* connect to the bit lines
Xpg_q bl wl q vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel halves the read current, so the bit line slope stays slow against gate delays
Xpg_qb blb wl qb vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel halves the read current, so the bit line slope stays slow against gate delays

.ends bitcell
