# Top-rail current

The current testbench alternates writes and reads at 50 MHz, stacked, at tt, and averages i(vtop) over the ten cycles from 60 ns to 260 ns. The specification's limit is 120 uA.

| macro | mean (uA) | run |
|---|---|---|
| first macro | 173.9 | current testbench at tt without device bypass, development run on 2026-12-21 (173.9 in the CI run of 2026-12-20) |
| column periphery and controller changes below | 154.6 | current testbench at tt without device bypass, development run on 2026-12-21 |

The row stays unmet. The coupling capacitors of ls_up still take about 42 uA.

## Measurement

Each block gets its own top rail through a 0 V source, in copies of the levels and cells made for the measurement, and the same deck and window are run. The row decoder, the replica and the sense amplifier are split further inside. The probes sum to i(vtop) exactly. The probed deck needs `.option gminsteps=20 srcsteps=20` for its operating point, because dynamic gmin stepping fails with the extra sources.

The probed runs use `.option bypass=1`, because without it a probed run of the first macro had not finished after 40 minutes. The probed run of the changed macro gives 154.54 uA against 154.57 uA from the testbench itself without bypass, and the decap reads 0.03 uA, so device bypass does not bias this breakdown. An earlier revision read 3.2 uA low with bypass, all of it in the decap, so always compare the total with a run without bypass.

## Breakdown

Means over the window and charge drawn from vtop in an average write and read cycle, from the probed run of the changed macro at tt (development run on 2026-12-21). The budget is the one in the StackSRAM architecture, section Power budget.

| block | mean (uA) | write cycle (fC) | read cycle (fC) | budget (uA) |
|---|---|---|---|---|
| bit-line precharge (16 columns) | 23.0 | 479 | 443 | |
| data-line precharge (4) | 5.8 | 136 | 95 | |
| bit cells | 0.4 | 17 | 0 | |
| bit lines in all | 29.2 | | | 25 |
| row decoder | 26.6 | 642 | 420 | 15 |
| sense amplifiers (4) | 13.8 | 13 | 539 | |
| replica | 14.9 | 282 | 315 | |
| write drivers (4) | 5.3 | 189 | 21 | |
| column mux | 0.0 | 0 | 0 | |
| column periphery in all | 34.0 | | | 15 |
| ls_up (12) | 60.8 | 1925 | 508 | |
| ls_dn (4) | 3.9 | 0 | 157 | |
| crossings in all | 64.8 | | | 40 |
| mode detector | 0.0 | 2 | -2 | 2 |
| decap | 0.0 | -17 | 18 | |
| total | 154.5 | 3668 | 2513 | 120 |

Inside the blocks:

| block | part | mean (uA) |
|---|---|---|
| row decoder | precharge drive (pch_b) | 5.4 |
| row decoder | wordline enable (wle) | 5.1 |
| row decoder | wordline drivers | 4.2 |
| row decoder | enable delay | 4.1 |
| row decoder | predecoders, address and column-select buffers | 7.7 |
| sense amplifiers | reset devices | 7.8 |
| sense amplifiers | latch, buffers, hold latch and output | 6.0 |
| replica | write-pulse timer, writes only | 5.1 |
| replica | sense-enable driver | 3.2 |
| replica | replica wordline | 3.7 |
| replica | done latch | 1.5 |
| replica | precharge, detector and hold of rbl | 1.5 |

## Changes

| block | change | effect |
|---|---|---|
| controller | din_q loads only on writes and on cycles with ce low | the din crossings switch 16 times in the window instead of 20 |
| sense amplifier | latch NMOS 4/0.4 um, no reset of x1 and x2, tail 4 um, reset PMOS 0.42 um | 140 fC a read at tt instead of 190 fC, on the amplifier alone |
| replica | discharging cells tied low, replica word line on reads only, refresh reduced to a hold after sae, write timer on writes only, sae driver 5.6/2.8 um | see the replica note |
| precharge | PMOS 0.42 um instead of 0.84 um, rbl precharge likewise | pch_b drives 25.6 um of PMOS gate instead of 42.8 um |

The precharge change does not lower the bit-line charge, which is set by the swing, but lightens pch_b, whose driver sits in the row decoder. The row decoder's pch_b drive reads 5.4 uA against 7.8 uA in the breakdown of an earlier revision.

The access testbench gives 6.14 ns and 313.9 mV at ss, and 5.60 ns and 348.6 mV at sf, against 6.22 ns and 333 mV at ss and 5.67 ns and 699 mV at sf in the CI run (development runs on 2026-12-21). The cause of the 699 mV of the CI run at sf was not examined. With the tied-low cells the sf figure lies close to those of the other corners.

## Cause of the excess

The excess comes from the coupling capacitors of ls_up. An idle shield drain rests at vtop with its drive at vdd, so its 53 fF capacitor holds VDD. A pulled drain rests at 0 V with its drive at 0 V, so the capacitor holds nothing. Every edge releases one side, and the released drain is recharged from vtop through its latch PMOS and clamp, by about 53 fF times VDD (95 fC). One ls_up alone, driven through a kit buffer and loaded as in the macro, takes 172 fC from vtop per edge, and 52 fC without its two capacitors. The capacitors therefore cost 120 fC per edge, or about 42 uA over the 70 edges that the up crossings now make in the window (act 20, din 16, row 16, wr 10, col 8). Without them the crossings would take about 23 uA and the macro about 112 uA.

## What remains

| line | now (uA) | budget (uA) | next step |
|---|---|---|---|
| crossings | 64.8 | 40 | a crossing without the coupling recharge |
| row decoder | 26.6 | 15 | its own changes |
| column periphery | 34.0 | 15 | write pulse |
| bit lines | 29.2 | 25 | write pulse |

The write timer still takes about 195 fC on every write, one MOS-capacitor node per stage, and the 12 half-selected columns discharge for the whole write pulse. The write pulse is 1.11 ns at tt with 727 ps from the cell flip to the end of the word line. Dropping two stages of the timer would save about 65 fC of timer charge and a share of the half-select discharge on every write, but it shortens that margin at every corner, so it waits for a write-margin run at all five corners.

## Stress testbench after the changes

At ss the worst terminal pair rose from 1.971 V to 1.984 V (stress testbench, development runs on 2026-12-21), at the same device and the same instant, 82.26 ns: the drain-source of the bottom NMOS of the low predecoder NAND3 for pa2 in the row decoder. Its stack nodes float 0.44 V below vmid when the row address changes with wle low, the case of finding D5 in the design review. The changed din activity moves the arrival of the row crossings by a few picoseconds, and with it the coupling into those nodes. No device of the sense amplifier, replica, precharge or write driver is among the worst ten. The fault lies in the row decoder and is fixed at its cause there.

## With the crossing cell of attempt 4

The crossing of stress attempt 3 and 4 couples each drive node to its latch node, and both rest states hold VDD across that capacitor, so an edge no longer recharges a shield drain from vtop. It takes about 74 fC from vtop per ls_up edge on the crossing charge testbench, against 172 fC. With it, the row decoder's stack keepers and enable delay, the project act gate, and the column cuts above, the current testbench gave 120.83 uA at tt. Three small cuts then brought it under the limit:

| change | reason |
|---|---|
| ls_up output inverter 0.65/1.3 um instead of 1/2 um | it drives 10 fF of wire and one decoder input |
| precharge driver 1.26/2.52 um instead of 2/4 um | pch_b now carries 25.6 um of PMOS gate instead of 42.8 um |
| act_b inverter 0.55/1.1 um instead of 0.84/1.68 um | it drives only the smaller precharge driver |

The current testbench then gives 119.64 uA at tt, with every word read back (development run on 2026-12-21). The row is met with 0.36 uA to spare, so any change that adds switched capacitance in the top domain must be judged against it. The access testbench gives 5.65 ns at ss and an enable margin of 0.573 ns at ff after these cuts.

With the replica done latch's stack node held by a small MOS capacitor, the final schematic gave 119.80 uA at tt (development run on 2026-12-21).

## With the drawn crossing cells

The macro now simulates ls_up and ls_dn from their extracted layouts (doc/notes/crossing-layout.md). The current testbench gives 152.2 uA at tt, every word read back (CI run of 2026-12-21). The crossing charge testbench puts the cause in the crossings: the drawn up cell takes 147 fC from vtop per edge and the drawn down cell 118 fC, against 67 fC and 33 fC for their schematics without wire loads (development runs of 2026-12-21). Over the 70 up edges in the window that is about 28 uA more, and the down crossings add the rest. The row is open again until the crossing cell is made for the wiring it has when drawn.


## With the resized drawn cells

The drawn cells were resized for their wiring (doc/notes/crossing-layout.md). The up cell now takes 131 fC from vtop per edge and the down cell 144 fC, against 147 fC and 118 fC before, and the current testbench gives 148.1 uA at tt with every word read back (development run of 2026-12-21). The up cell gained from its drives moving closer together, since its latch node no longer has to be pulled the last part of the way up through the latch PMOS. The down cell lost some of that, because its wider drive inverters run from vtop.

These are the attempts on this row so far:

| attempt | top-rail current at tt (uA) | run |
|---|---|---|
| column periphery, replica and controller cuts, with the first crossing cell | 154.6 | development run of 2026-12-21 |
| crossing of stress attempt 4 and three small cuts, schematic cells with estimated wire loads | 119.8, met | development run of 2026-12-21 |
| the same cells drawn and extracted | 152.2 | CI run of 2026-12-21 |
| drawn cells resized for their wiring | 148.1 | development run of 2026-12-21 |
| cells redrawn for ordered selects | 148.2 | current testbench, development run of 2026-12-22 |

The excess over the schematic lies in the crossings' wiring, about 28 uA. The wiring-scaling runs in the crossing layout note put a layout with half the wiring at about 108 fC and 75 fC per edge, which would still leave the row about 10 uA over, so the other lines of the budget (row decoder 26.6 uA, column periphery 34.0 uA) must also come down.
