# Transient options of the macro testbenches

## Run time of the whole macro

The first function run at tt, with a 20 ps transient step and `.option klu`, took 21.8 minutes of CPU for 680 ns, and about 4.3 minutes of that went into reading the netlist before the operating point. The kit's MOS subcircuits carry their 48 binned model cards inside the subcircuit, so every one of the macro's 3182 transistors gets its own copies, and ngspice's model search grows with the square of the device count (1.7 s to read 250 lone nfet_01v8 instances, 17 s for 1,000). A read of the macro also takes 3.2 GB, which limits `signoff run` to six parallel runs on a 24 GB machine.

The transient step given to `tran` also caps the time step, so the 20 ps step forced about 19 time points per nanosecond through the quiet parts of each cycle.

## Fix

The macro testbenches give `tran` a 1 ns step, which leaves the step to the truncation-error control, and add `.option bypass=1`. The three variants below were run side by side on the access bench at tt, from the same netlist, and differ by at most 9 ps in access time.

| variant | wall time (min), 5 min of it reading | access_ns | enable_margin_ns | clock_to_act_ns |
|---|---|---|---|---|
| 200 ps step, klu | 8.5 | 4.150 | 0.753 | 0.405 |
| 200 ps step, klu, bypass | 7.6 | 4.158 | 0.754 | 0.405 |
| 1 ns step, klu, bypass | 6.9 | 4.159 | 0.753 | 0.405 |

The netlist reading time cannot be cut from the testbench side, so it stays in every run of the macro.

## Bypass and the current testbench

Device bypass skips the evaluation of the large decoupling MOS, whose voltage moves little, and loses its charge: the current testbench read 155.0 uA at tt with bypass and 158.4 uA without, while every other block's share moved by less than 0.01 uA. The current testbench therefore runs without bypass, at about 24 minutes of CPU instead of 10. The timing testbenches keep it, since their figures moved by at most 9 ps.

## Bypass and the stress testbench

The stress testbench runs with bypass. It was compared once with a copy of the same deck without bypass, both at tt on the macro with the crossing cells of stress attempt 2 (development runs of 2026-12-21). The worst device and its moment were the same in both, a low-predecoder NAND3 NMOS at 41.8 ns, and the peak was 2.1415 V with bypass against 2.1443 V without. Every word read back in both runs. Bypass therefore reads the peak about 3 mV low, which matters only for a figure within 3 mV of the 1.98 V limit, and the testbench keeps it.

## The operating point

The CI run of 2026-12-21 took 115 minutes on 8 cores. A 200 ns function run at tt with `rusage all` (development run of 2026-12-21) spent 411 s on the operating point and 385 s on the transient. The operating point needed 486 Newton iterations (the direct iteration failed after 100, then dynamic gmin stepping), at 0.7 s each, against 0.05 s for a transient iteration. `perf` put 85 % of the operating point's time in one tight loop: for every node with an `.ic`, ngspice zeroes that node's row by looking up every node of the circuit in the matrix, at every operating-point iteration, and the testbenches held 680 nodes (both nodes of every latch) in a circuit of 17,881 equations. Operating-point runs alone (the function deck stopped at 2 ns), development runs of 2026-12-21:

| variant | tt | ss | node voltages against .ic on both nodes |
|---|---|---|---|
| .ic on both nodes of every pair (as in CI) | 389 s, gmin stepping | over 9 min, not waited for | reference |
| itl1 = 400 | 103 s, 105 iterations | gmin stepping after 400 | replica load cells at 1.8/3.6 V instead of balanced at 2.49 V |
| .ic on one node of each pair | 194 s | 590 s | same within 1 mV |
| .nodeset in place of .ic | 264 s | 228 s | replica load cells balanced or flipped |
| no iteration, no gmin or source stepping (transient op) | | 159 s | wrong: the pattern sources ran 10 us ahead, every pin at 1.62 V |
| 100 uA pulls on the cells | 121 s | not waited for | cells 0.1 V below vmid |
| holds of 1 S released over the first 10 ps, on all but four nodes (the mode detector and vmid kept their .ic) | 56 s (3 s in the operating point) | 75 s (23 s in it) | same within 1 mV |

The testbenches now hold one node of each pair with a behavioural source of 1 S to its starting level, multiplied by a control voltage that is 1 V through the operating point and falls to 0 over the first 10 ps, when the held nodes are already at their levels. The testbenches as committed hold those four nodes too, and no .ic is left; their operating point was not timed alone, and in the clean-clone CI run of 2026-12-21 that followed, the access runs took 290 s to 345 s each, against 405 s to 1283 s in the CI run before it.

The comparison also showed that the replica's twelve load cells had no initial state and started balanced at 2.49 V at tt; they now start at 0 like the array cells.
