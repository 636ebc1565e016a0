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
