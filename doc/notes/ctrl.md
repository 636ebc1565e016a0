# Controller notes

## Act limiter short with the shipped kit netlists

The act limiter was first simulated with the kit's cell netlists as shipped. Seven stages of dlygate4sd3_1 and and2_1 gave a limit delay D of 3.6 ns at tt and 3.5 ns at ss, where about 5 ns was intended, and the slow corner was no slower than the typical one. The shipped netlists carry no junction areas and no wiring capacitance, so each delay stage ran two to three times faster than the kit Liberty gives.

With every sky130_fd_sc_hd cell simulated from its extracted layout (parasitics = "c" in the configuration), the same line gives the intended delay, and the line was kept at seven stages. You must simulate the controller with the extracted kit cells for these figures to hold.

| kit cell view | D at tt (ns) | D at ss (ns) | clock to act at tt (ns) | clock to act at ss (ns) |
|---|---|---|---|---|
| shipped netlist | 3.6 | 3.5 | 0.31 | 0.53 |
| extracted, C only | 5.5 | 5.6 | 0.42 | 0.72 |

## Register timing in co-simulation

The clock bridge sees the threshold at the first time point past it, so the co-simulated registers switch 0 to 30 ps after the Liberty clock-to-output figure that the controller carries. The error is always late, which is the side the registered outputs are meant to take.

## Overshoot inside the kit cells of the act path

The controller was run alone at tt with the testbench's pin drivers, the stress pattern and a crossing input on each output, and the stress script was applied to its raw file (development run on 2026-12-21). Three kit cells exceed the 1.98 V rule on their own, between 0 V and VDD, and none of the peaks depends on the top domain.

| cell | peak (V) | node | cause |
|---|---|---|---|
| dlygate4sd3_1, all seven stages | 2.125 | a_285_47, 0.33 V below vss and 0.19 V above vdd | the first inverter of the cell (minimum length) switches its L 0.5 um inverter much faster than that inverter's own output can follow, and the long channel couples the edge onto the output |
| dlclkp_1 | 2.116 | a_600_413, 0.32 V above vdd | when GATE changes while CLK is low, the latch node a_642_307 switches and couples the node between the two off PMOS of the feedback stack (X11, X15) above vdd, where it stays until the next clock edge |
| and2b_1 | 2.03 (2.06 in the macro) | a_297_47, 0.23 V below vss | B (the gated clock) falls while the inverted A_N input holds the upper NMOS off, so the stack node floats and takes the channel charge of the falling device |

Each peak comes from a node inside the cell, so no input edge or load outside the cell removes it. The act path needs a project cell in place of the clock gate, the limiter line and the act gate, with every stack node held and with the delay built from short switches, as in the row decoder's enable delay. That cell is not built yet.
