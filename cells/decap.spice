* Supply decoupling

.subckt decap vss vmid vtop

* Top domain, vtop to vmid
* 10 pF keeps the vmid step of one access under about 20 mV behind the
* regulator's 100 ohm; gate on vtop so the oxide never sees more than VDD.
XCTOP vmid vtop vmid vmid sky130_fd_pr__nfet_01v8 w=5 l=5 m=48 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Bottom domain, vmid to vss
* Holds vmid against the bottom half's share of the same step; it is off in flat
* mode, where vmid is 0 V.
XCBOT vss vmid vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=48 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
