# Crossing cell notes

These are the design failures met while the crossing cells and the mode detector were brought up on the crossing testbenches. The terminal-voltage attempts themselves are in the crossing stress notes. The sections up to "False peaks from trapezoidal integration" concern the cells of attempts 1 and 2, and the rest the cells of attempt 3.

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

## Schmitt stack nodes pumped past the rail

The first input stage of attempt 3 was the six-transistor Schmitt trigger. When its input fell, both stack NMOS turned off before the feedback NMOS turned on, and the falling gate coupled their shared node to -0.37 V, which put 2.17 V on the feedback NMOS at tt in flat mode. The node also rested a threshold below vdd. The stage is now an inverter with a weak feedback inverter on its output, whose nodes are all at a rail at rest.

## Shield drain lagging its latch node

With the capacitor on the latch node, the shield drain reaches the latch node only through the clamp. With an LVT clamp of 0.42/0.35 um the drain lagged the falling latch node by 0.14 V, and the ls_up shield saw 2.06 V at tt. A short standard clamp of 1/0.15 um and an LVT shield that turns on earlier in the edge brought it to 1.93 V.

## Drive too weak for the coupled latch

Halving the drive inverters of ls_up, tried to slow the edge, left the rising drive unable to lift the latch node against the NMOS keeper through the capacitor. The latch turned only on the second drive edge, the up fall took 0.9 ns at tt, and the regenerating latch then pushed the drive 0.13 V above vdd. The drives are back at 1/2 um.

## Down latch NMOS fighting the pulled side

In ls_dn the latch NMOS holds the node that the shield pulls up. At 0.42/0.15 um it took so much of the edge that drive minus latch node reached 1.96 V and the clamp 1.98 V at tt. It is now 0.42/0.5 um.

## Flat path of the down cell overstressed in the change to stacked

The first flat path of ls_dn was two PMOS in series with the top drive on the upper gate and vmid on the lower one. Their middle node was left at 0.63 V from flat mode and floated until the bottom detector half switched, while the drive rose with vtop, so the upper PMOS saw 2.11 V drain-gate at tt. Holding that node from vmid through a PMOS gated by vss stopped the overstress but drew 31 uA in flat mode whenever the node was high. The flat paths of both cells are now single devices gated by the restored bypass nodes, which stay within the receiving domain in every mode.

## Edge on a wrong latch

A wrong latch that meets an edge is driven past its rail by the coupling capacitor, 3.35 V at tt on the first down edge when the stacked correction of ls_dn stalled. At ss the ls_dn correction stopped with the latch node at 0.6 V, where the standard clamp and the 0.84 um shield PMOS could not beat the latch NMOS. An LVT clamp and a 1.68 um shield bring the correction to 3.6 ns at ss. The ls_up correction still takes 5.3 ns at ss and is open (see "Crossing stress, attempt 3").
