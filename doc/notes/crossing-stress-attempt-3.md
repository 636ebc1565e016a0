# Crossing stress, attempt 3

## Circuit

Attempt 3 keeps the shield, clamp and pull-down chain of the first two attempts but moves the coupling capacitor and squares the input edge. It is the circuit now in cells/ls_up.spice and cells/ls_dn.spice.

Each drive node is coupled to its own latch node by a MIM capacitor of 8 by 8 um (about 130 fF), not to the shield drain. When stacked, the latch node rests exactly VDD above its drive in ls_up (vmid over 0 V, vtop over vdd) and VDD below it in ls_dn, in both states. An edge therefore moves no net charge through the capacitor, and during the edge the capacitor holds latch node minus drive near VDD. The clamp and the shield sit in series between those two nodes, so together they never see much more than VDD. The coupling also flips the latch, which is a plain cross-coupled pair of minimum devices. The static path through shield, clamp and pull-down only corrects a wrong latch.

The capacitor holds the span only while the drive moves faster than the latch can hold its node. An input stage with a weak feedback inverter (a ratioed Schmitt stage) sits in front of the drive inverters, so the drive edge is the stage's own whatever the input transition. The first form tried, the six-transistor Schmitt trigger, left its stack nodes floating between two off devices, and they were coupled 0.37 V past the rail (see the crossing cell notes).

Flat mode gets its own static path. An NMOS from each ls_up latch node to vmid is gated by the restored bypass node of the same polarity, and a PMOS from each ls_dn latch node to vdd likewise. The restored nodes rest at vmid (ls_up) and vdd (ls_dn) whenever stacked, so these devices are off then, and every terminal stays within one domain through both mode changes.

| device | ls_up | ls_dn | reason |
|---|---|---|---|
| input stage | 0.84/1.68 um, feedback 0.42/0.5 um | the same in the top domain | hysteresis, and drive edges independent of the input |
| drive inverters | 1/2 um | 1/2 um | the coupled latch node leaves a small load |
| coupling capacitor | 8 x 8 um MIM | 8 x 8 um MIM | ratio near 0.94 against the latch node |
| shield | nfet_01v8_lvt 1/0.15 um | pfet_01v8 1.68/0.15 um | turns on early in the edge (up), corrects a wrong latch at ss (down) |
| clamp | pfet_01v8 1/0.15 um | nfet_01v8_lvt 1.5/0.15 um | its drain must follow the latch node within the edge |
| pull-down, pull-up from the shield node | pfet_01v8 1/0.15 um | nfet_01v8 0.42/0.15 um | finishes a static correction |
| latch | 0.42/0.15 um both | NMOS 0.42/0.5 um, PMOS 0.42/0.15 um | the coupling must overcome it, long NMOS because it fights the pulled side of ls_dn |
| flat path | nfet_01v8 0.84/0.15 um | pfet_01v8 1.68/0.15 um | corrects a wrong latch when flat |

Every internal net carries an estimated wire load, including the bypass clamp, restore and input-stage nodes. The latch nodes carry 1.5 fF for the capacitor's top plate and its wire.

## Testbenches

The crossing testbench now starts both latches wrong, stacked, with both inputs static, and times the correction. It samples both latches after every flat edge as well as the stacked ones. Its stress figure leaves out the first 4 ns, because a wrong latch in stacked mode spans 2 VDD across the correcting chain until it has turned, which no gate arrangement avoids. The same run prints the peak over the whole run as recovery_terminal_v. The correction must be complete by 4 ns, and the first stacked edges come at 5 ns and 7 ns, so a correction that is late shows as a failed flip and as a stress peak on that edge.

Three more testbenches were added, each short:

| testbench | what it runs | run time (s) |
|---|---|---|
| crossing | wrong start, stacked edges, both mode changes, flat edges | 22 to 25 |
| crossing_flat | both latches started wrong in flat mode with inputs high, three flat edges, static current over one ripple period | 11 to 13 |
| crossing_charge | four stacked edges of each cell, top-rail charge per edge and static current over one ripple period | 11 to 13 |
| crossing_edge | one rising and one falling input of each cell through a kit buffer and an RC, stacked, transition set with `--at edge=...` | 5 to 7, and 56 to 68 at 100 ns |

Run times are wall times of `signoff sim` on this machine, one ngspice thread each. A sweep of seven transitions at five corners costs about 10 CPU minutes, most of it in the 100 ns points.

## Results

Figures come from the schematic with estimated wire loads and no mismatch, in development runs of these testbenches on 2026-12-21.

| corner | peak after 4 ns (V) | device | pair | moment |
|---|---|---|---|---|
| tt | 1.934 | xup.xln, latch PMOS of ls_up | drain-source | first up edge after the wrong start, 5.39 ns |
| ss | 2.252 | xup.xln | drain-source | first up edge on a latch still wrong, 5.46 ns |
| ff | 1.897 | xdn.xcn, clamp of ls_dn | drain-source | down input falling, stacked, 17.45 ns |
| sf | 2.239 | xup.xln | drain-source | first up edge on a latch still wrong, 5.41 ns |
| fs | 1.919 | xup.xsn, shield of ls_up | drain-source | up input rising, stacked, 25.29 ns |

At ss and sf the up latch has not turned by the first edge at 5 ns, and the edge drives the wrong latch node past its rail through the capacitor. From 10 ns on, the same runs peak at 1.765 V (ss) and 1.801 V (sf). The rule is met at tt, ff and fs and missed at ss and sf.

| corner | up correction, stacked (ns) | down correction, stacked (ns) | up correction, flat (ns) | down correction, flat (ns) | peak in the stacked correction (V) | peak after 0.5 ns, flat start (V) |
|---|---|---|---|---|---|---|
| tt | 3.04 | 2.30 | 1.20 | 0.97 | 3.234 | 2.024 |
| ss | 5.30 | 3.61 | 3.09 | 2.48 | 3.027 | 1.789 |
| ff | 2.04 | 1.87 | 0.76 | 0.63 | 3.165 | 2.005 |
| sf | 5.24 | 3.73 | 2.40 | 1.74 | 3.047 | 1.793 |
| fs | 2.40 | 2.78 | 1.00 | 0.84 | 3.102 | 2.045 |

A stacked correction holds the clamp of the wrong side (xup.xcp, 3.0 V to 3.2 V at 0.03 ns) over the limit. In a flat correction the latch node moves against a drive that stands still, and the capacitor kicks the drive past its rail (xup.xi2n drain-gate at 0.5 ns). Both latches correct in flat mode at every corner, which the first macro's ls_up did not at ss.

The transition sweep drives each input through a kit buffer, 10 kohm and a capacitor to the input's rail. Peaks are over one rising and one falling edge of both cells, stacked, and every output followed both edges.

| 10-90 % transition at the cell input (ns) | tt (V) | ss (V) | ff (V) | sf (V) | fs (V) |
|---|---|---|---|---|---|
| 0.109 to 0.138 | 1.899 | 1.761 | 1.896 | 1.832 | 1.897 |
| 0.405 to 0.523 | 1.900 | 1.756 | 1.888 | 1.811 | 1.899 |
| 1.13 to 1.50 | 1.903 | 1.768 | 1.894 | 1.806 | 1.907 |
| 3.2 to 4.3 | 1.911 | 1.766 | 1.900 | 1.804 | 1.898 |
| 10.7 to 14 | 1.901 | 1.777 | 1.887 | 1.804 | 1.901 |
| 31.8 to 42.4 | 1.904 | 1.748 | 1.883 | 1.804 | 1.892 |
| 106 to 137 | 1.922 | 1.765 | 1.898 | 1.804 | 1.909 |

The worst device over the sweep is the ls_dn clamp (xdn.xcn, drain-source) at tt, ff and fs, and a kit cell at ss and sf. The peak does not grow with the transition, so the cell needs no maximum input transition.

| corner | up rise (ns) | up fall (ns) | down rise (ns) | down fall (ns) | flat up rise (ns) | flat up fall (ns) | flat down rise (ns) | flat down fall (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.44 | 0.52 | 0.36 | 0.44 | 0.71 | 1.18 | 0.47 | 0.57 |
| ss | 0.66 | 0.92 | 0.52 | 0.74 | 1.40 | 2.18 | 0.62 | 1.12 |
| ff | 0.38 | 0.47 | 0.32 | 0.37 | 0.56 | 1.00 | 0.42 | 0.48 |
| sf | 0.54 | 0.88 | 0.45 | 0.72 | 1.40 | 2.03 | 0.47 | 0.83 |
| fs | 0.47 | 0.49 | 0.38 | 0.43 | 0.63 | 1.12 | 0.58 | 0.65 |

Both latches hold the right state after every stacked and flat edge at every corner, and the outputs are right after both mode changes. At ss and sf the up flip check still fails, because its sample at 4 ns, before the first edge, finds the wrong start not yet corrected (-0.44 V and -0.48 V against -0.81 V).

| corner | vtop charge per ls_up edge (fC) | per ls_dn edge (fC) | static, stacked, each cell and pin (nA) | static, flat, each cell (nA) |
|---|---|---|---|---|
| tt | 70.5 | 36.3 | 1.1 or less | 1.5 or less |
| ss | 71.2 | 30.9 | 0.03 or less | 0.3 or less |
| ff | 71.0 | 39.7 | 176 or less | 257 or less |
| sf | 74.8 | 31.1 | 0.03 or less | 0.3 or less |
| fs | 66.9 | 38.7 | 81 or less | 125 or less |

The charge is taken at each cell's own vtop pin, with the cell driven by a kit buffer and loaded by a kit inverter and 15 fF (up) or a kit pin buffer (down). The first macro's ls_up took 172 fC. At 70 fC the 74 up and 16 down edges of the current pattern would take about 29 uA from vtop, against the crossings' 40 uA line, but ls_up stays above the aim of 60 fC. The static currents at ff and fs are leakage at 85 C.

## Open

- ls_up takes 5.2 ns to 5.3 ns to correct a wrong latch when stacked at ss and sf. Its released node is raised only by the 0.42 um latch PMOS against the 130 fF capacitor. A faster correction needs a stronger pull-up on the released side that does not fight the coupled edge.
- A wrong latch that meets an edge is driven past its rail. The cell relies on the static correction finishing before the first edge after power-up, so the startup testbench has to show that margin.
- The flat correction kicks the ls_up drive past its rail by up to 0.25 V.
- The flat-mode fall of ls_up is slower than before (2.18 ns at ss, against 1.04 ns), because the drive inverters are smaller and carry the capacitor. The flat access row is a stretch row and was already missed at ss and sf.
- The margin at tt rests on the ratio of the coupling capacitor to the latch node, which must be checked again once the pair is drawn.
