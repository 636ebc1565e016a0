# Top-rail current

The current testbench alternates writes and reads at 50 MHz, stacked, at tt, and averages i(vtop) over the ten cycles from 60 ns to 260 ns. It gives 155.0 uA against the specification's limit of 120 uA.

## Measurement

Each block was given its own top rail through a 0 V source, in copies of the macro, array and column-group levels, and the same deck and window were run. The crossings also had their mid-rail, vdd and vss split, and the crossing cells, the row decoder, the replica and the sense amplifier were split further inside. The probes sum to i(vtop) exactly, and the probed run gives 155.2 uA, against 155.0 uA without probes. Every figure here is from the schematic with estimated wire loads.

The testbench runs with `.option bypass=1`. With device bypass the decap appears to return 3.2 uA to vtop, although vmid is the same at both ends of the window (1.810 V) and a capacitor can then return no net charge. Without bypass the decap reads 0.00 uA, every other block is unchanged to within 0.01 uA, and the mean is 158.4 uA. The bypassed figure is therefore 3.2 uA low, and you should judge a fix against the run without bypass (about 24 minutes a run against 10 here).

## Breakdown

The table gives the mean over the window and the charge drawn from vtop in an average write and read cycle. The writes are the cycles from 60, 100, 140, 180 and 220 ns. The budget is the one in the StackSRAM architecture, section Power budget.

| block | mean (uA) | write cycle (fC) | read cycle (fC) | budget (uA) |
|---|---|---|---|---|
| bit-line precharge (16 columns) | 23.2 | 488 | 438 | |
| data-line precharge (4) | 5.5 | 140 | 81 | |
| bit cells | 0.5 | 18 | 0 | |
| bit lines in all | 29.1 | | | 25 |
| row decoder | 29.7 | 705 | 482 | 15 |
| sense amplifiers (4) | 15.1 | 5 | 600 | |
| replica | 13.4 | 209 | 326 | |
| write drivers (4) | 2.8 | 90 | 23 | |
| column mux | 0.0 | 0 | 0 | |
| column periphery in all | 31.3 | | | 15 |
| ls_up (12) | 64.3 | 1739 | 828 | |
| ls_dn (4) | 4.0 | 0 | 161 | |
| crossings in all | 68.3 | | | 40 |
| mode detector | 0.0 | 5 | -5 | 2 |
| decap (bypass error) | -3.2 | -72 | -56 | |
| total | 155.2 | 3329 | 2879 | 120 |

Inside the blocks:

| block | part | mean (uA) |
|---|---|---|
| row decoder | precharge drive (pch_b) | 7.8 |
| row decoder | wordline enable (wle) | 5.2 |
| row decoder | wordline drivers | 4.7 |
| row decoder | enable delay | 4.3 |
| row decoder | predecoders, address and column-select buffers | 7.7 |
| replica | sense-enable driver | 3.9 |
| replica | write-pulse timer, which runs on reads too | 3.0 |
| replica | replica wordline, precharge, done and refresh | 6.5 |
| sense amplifiers | reset devices | 9.7 |
| sense amplifiers | latch, buffers, hold latch and output | 5.4 |
| ls_up | latch supply, through latch PMOS and clamps | 54.1 |
| ls_up | output stage and mux | 10.1 |
| ls_up | charge passed by the shields into the bottom domain | 40.9 |

The 12 up crossings switch 74 times in the window (act 20, din 20, row 16, wr 10, col 8), and the 4 down crossings 16 times. The crossings draw no static current.

## Cause

The excess comes from the coupling capacitors of ls_up. An idle shield drain rests at vtop with its drive at vdd, so its 53 fF capacitor holds VDD. A pulled drain rests at 0 V with its drive at 0 V, so the capacitor holds nothing. Every edge releases one side, and the released drain is recharged from vtop through its latch PMOS and clamp, by about 53 fF times VDD (95 fC). That charge leaves through the capacitor into the drive inverter and vdd, and through the pulled shield into vss, so it never reaches vmid. The stress cure of "Crossing stress, attempt 2" added the capacitors after the power budget was set, and the budget does not hold them.

One ls_up alone, driven through a kit buffer and loaded as in the macro, takes 172 fC from vtop per edge (the macro gives 174 fC). The same cell without its two capacitors takes 52 fC. The capacitors therefore cost 120 fC per edge, or 44 uA over the 74 edges of this pattern. Without them the crossings would take about 24 uA, well inside their 40 uA, and the macro about 114 uA without bypass.

The decoder, the column periphery and the bit lines also exceed their lines, by 35 uA in all, and the budget's 23 uA margin does not cover them. With the crossings at their budgeted 40 uA, these overruns alone would put the mean near 132 uA.

## Fix

No change confined to one cell and free of side effects brings the mean under 120 uA. The capacitors' recharge is the only item large enough, and it is set by the crossing's resting levels, not by a size. The capacitor keeps a constant voltage only if the pulled shield drain rests at vmid instead of 0 V. Parking it there takes a keeper that follows the input, because the static path from the drive through the shield is what corrects a latch in the wrong state after power-up. This is a third attempt at the crossing against the stress rule, and it has to be repeated on the crossing testbench at every corner.

Two quick trials of that idea failed on the crossing testbench at tt, and both dropped the shield NMOS. With the shields simply removed, the cell alone took 45 fC per edge but left the pulled drain undriven, and after the change back to stacked that drain stayed at 0.26 V and the latch no longer flipped. With a vmid keeper on each drain gated by the opposite latch node, the latch flipped on the first stacked edge but not on the next, because the keeper was still on while the released drain was kicked up. The following edge then pushed a latch node to 4.45 V, above vtop.

Smaller savings that should leave every other figure as it is:

| change | estimated saving (uA) |
|---|---|
| controller loads din only on writes (this pattern drives din to 0 on reads) | 3.4 |
| replica write-pulse timer started only when wr is high | 1.4 |
| precharge PMOS from 0.84 um to 0.42 um, which lightens pch_b | about 2 |

These are estimated from the measured shares and were not simulated. Together they are far short of the 38 uA needed, so the current row stays unmet until the crossing changes.

## Figure with the final column cells

The breakdown above was measured on the column cells of an earlier revision. With the sense amplifier and replica that the macro now uses, and without bypass, the CI run of 2026-12-20 gives 173.9 uA at tt. The row stays unmet.
