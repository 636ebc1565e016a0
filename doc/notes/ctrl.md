# Controller notes

## Act gate

act comes from one project cell, the act gate, in place of the kit clock gate, the kit delay line and the kit act gate. A transmission-gate latch takes ce while the clock is low, a NAND2 of the latch output and the clock gives the gated clock, and act is the gated clock ANDed with the output of a limiter line. act therefore rises on the rising clock edge when ce was high, and falls with the clock or, if the clock stays high, when the limiter line expires.

Every stack node of the two NAND2 gates has a keeper to vss, gated by the complement of the input above it and taken one gate earlier, as in the row decoder. The latch has no stack at all. The limiter line has three stages. Each passes the rise of the gated clock on through a short switch and a long LVT device on the rail side, whose gate sits on the opposite rail so that it never switches, into a 2 um by 2 um MIM capacitor. The fall of the gated clock passes at once through a 1 um device, so a short low phase leaves no stale state in the line. act drives its crossing input and its 4 fF wire through an inverter sized to give the edges of the kit buf_2 that drove it before.

| corner | clock to act (ns) | limit (ns) | act after a 0.6 ns low phase (ns) | act rise, fall 10 to 90 % (ns) | kit buf_2, same load (ns) |
|---|---|---|---|---|---|
| tt | 0.22 | 5.41 | 5.19 | 0.105, 0.060 | 0.099, 0.062 |
| ff | 0.19 | 4.65 | 4.46 | 0.099, 0.058 | 0.094, 0.058 |
| fs | 0.23 | 6.43 | 6.19 | 0.099, 0.071 | 0.091, 0.069 |
| ss | 0.33 | 10.03 | 9.41 | 0.147, 0.070 | 0.156, 0.082 |

The figures come from the act gate alone, driven through an inverter, with a copy of the crossing's input stage and a kit buf_2 on act (development runs on 2026-12-21). The limit is the time from the clock edge to the fall of act with the clock held high for 18 ns.

The limit spreads from 4.65 ns at ff to 10.0 ns at ss, because the current of the long device follows the square of its overdrive. At ss the limit is as long as the high phase at 50 MHz, so act then falls with the clock. The kit delay line it replaces gave 5.5 ns at tt and 5.6 ns at ss.

On the whole-macro access testbench act now follows the clock by 0.18 ns at ff and 0.31 ns at ss, against 0.35 ns and 0.71 ns through the kit cells. It rises well ahead of the registered outputs, so the row decoder's enable delay was lengthened to keep its margin over the last static crossing (see the row decoder's stress note).

## Limiter line of the act gate

The first limiter line had five stages of long standard-threshold devices (L 4 um, gate on the opposite rail) with no capacitor. It expired after 0.82 ns at tt, where about 5 ns was intended, because the long device still carries about 10 uA and each stage node holds only 2 fF to 3 fF. A 2 um by 2 um MIM capacitor on every stage node fixed the delay, and three stages were then enough.

With standard-threshold long devices the line gave 5.8 ns at tt and 12.0 ns at ss. LVT long devices at L 5 um brought ss to 10.0 ns with 5.4 ns at tt. The rest of the spread is the square-law current of a long device and is not removed.

With 0.42 um devices on the clearing side, the line was not fully cleared after a 0.6 ns low phase of the clock, and the next act pulse ended 0.28 ns early at tt. 1 um clearing devices cut that to 0.22 ns (5.19 ns against 5.41 ns). Note that a low phase this short leaves no stale high in the line and only trims the next limit.

## Act limiter short with the shipped kit netlists

The act limiter was first simulated with the kit's cell netlists as shipped. Seven stages of dlygate4sd3_1 and and2_1 gave a limit delay D of 3.6 ns at tt and 3.5 ns at ss, where about 5 ns was intended, and the slow corner was no slower than the typical one. The shipped netlists carry no junction areas and no wiring capacitance, so each delay stage ran two to three times faster than the kit Liberty gives.

With every sky130_fd_sc_hd cell simulated from its extracted layout (parasitics = "c" in the configuration), the same line gives the intended delay, and the line was kept at seven stages. You must simulate the controller with the extracted kit cells for these figures to hold.

That line has since been replaced by the act gate's own limiter line.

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

Each peak comes from a node inside the cell, so no input edge or load outside the cell removes it. The three cells were replaced by the act gate above.

The controller was run alone again with the act gate, at tt, ff, fs and ss, with the testbench's pin drivers, the stress pattern and a copy of the crossing's input stage on each output, and the stress script was applied to each raw file (development runs on 2026-12-21). Every device stays under 1.98 V.

| corner | act gate (V) | kit buf_2 output drivers (V) | kit pin drivers, clkbuf_4 and buf_2 (V) | crossing input copies (V) |
|---|---|---|---|---|
| tt | 1.893 | 1.866 | 1.862 | 1.901 |
| ff | 1.874 | 1.858 | 1.855 | 1.899 |
| fs | 1.885 | 1.869 | 1.873 | 1.904 |
| ss | 1.737 | 1.703 | 1.708 | 1.742 |

The crossing input copies are the testbench's load, not part of the controller. The kit inv_2 and buf_4 are not in the controller and are read in the whole-macro stress run.
