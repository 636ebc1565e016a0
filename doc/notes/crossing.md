# Crossing cell notes

These are the design failures met while the crossing cells and the mode detector were brought up on the crossing testbench. The terminal-voltage attempts themselves are in the two crossing stress notes.

## Bypass holders overstressed between the detector halves

The bypass node between the bottom gate of ls_up and its clamp was first held at vmid by a top NMOS gated from stk_t. The two detector halves switch at different mid-rail levels, so during a mode change the bottom gate could still pull the node to 0 V while the holder's gate was already at vtop. The holder saw 2.34 V drain-gate at tt on the change to stacked. The node is now held at vdd by a bottom PMOS switched by stk_b, the same half that switches the bottom gate, and vdd equals vmid in stacked mode. The clamp outputs of ls_dn, which the bottom gates of that cell can pull to 0 V, are held the same way.

Holding the ls_up clamp outputs at vdd as well, from the bottom half, was tried to stop the current that flows through the clamps during a mode change. It left those nodes undriven while the halves disagreed, and the top bypass PMOS reached 2.09 V source-body at fs, so the top holders were kept.

## Down latch slow to fall at ss

At ss the first ls_dn took 10 ns to fall. A released shield PMOS leaves its drain a PMOS threshold above vmid, which kept the LVT pull-up NMOS of that side on against the small latch NMOS. A larger latch NMOS then stopped the cell from flipping at all. The pull-ups were made standard-Vt and long, which brought the fall to 0.58 ns. In the final cell the coupling capacitor returns the released drain to about vdd instead.

## Released latch node held by its own pull-down

With an HVT clamp and an LVT pull-down in ls_up, a released latch node at ss stopped at vmid plus 0.93 V, where the pull-down conducted against the latch PMOS and the clamp had not yet turned on to recharge the shield drain. The output settled only through a DC path. The clamp is now LVT and the pull-down has standard Vt, so the clamp always conducts first. ls_dn has the same order.

## Latch held in the wrong state in flat mode

A latch PMOS of 0.84 um in ls_up, tried for a faster rise, beat the pull-down in flat mode, where the pull-down has only VDD of gate drive. The latch stayed in the wrong state with a DC path from the drive through the shield and clamp, and the next edge coupled the shield drain to -0.26 V, which put 2.06 V on the shield's drain-gate. The latch PMOS is back at 0.42 um and the pull-downs are 1.5 um.

## Output kicked above vdd in flat mode

The LVT PMOS that lets the ls_dn output stage trip early has a large channel charge. In flat mode its output, loaded only by the idle mux gate, was kicked to 1.95 V on every fast edge of the latch. The output stage is now a NAND with stk, whose PMOS on stk holds the output at vdd in flat mode, and its stack node is held at vdd too. A long holder (L = 1 um) tried on the bypass nodes to limit the ramp current failed the same way, because its gate coupled the edge of stk_b into the node and put 1.97 V on the bottom gate's drain-body.

## False peaks from trapezoidal integration

With the default trapezoidal method, the kit buffer loading ls_dn showed ringing after fast edges that added tens of millivolts to its terminal voltages. The testbench uses Gear integration.
