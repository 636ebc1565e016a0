# Crossing pair layout

## The drawn cells

layout/crossing.py draws one up and one down crossing cell with klayout.db, device by device, and writes build/gds/ls_up.gds and build/gds/ls_dn.gds (`make layout`). Each cell has two rows of devices facing a routing channel. The upper row is drawn upside down, so that both rows put their gate contacts next to the channel. Every transistor has the smallest contacted diffusion (0.285 um from the gate edge, as in the schematic's junction areas), and its source, gate and drain contacts are brought out in local interconnect to three columns on a 0.46 um pitch. Each column runs in metal 1 to one horizontal metal-2 track of its net. A net used by both rows has one track in each half of the channel, and the two are joined in a window where no column of either row runs.

The nets that the coupling capacitors move, and the output stage of each cell, do not enter the channel. They run on tracks behind the row that holds them, with short stubs, and the capacitors sit beyond those tracks, so that no capacitor plate lies over another net's track.

| well | ls_up | ls_dn |
|---|---|---|
| p-substrate at vss | input stage, drive inverters' NMOS, bottom bypass NMOS | latch NMOS, output stage NMOS, restore NMOS |
| n-well at vdd | input stage and drive PMOS, bottom bypass PMOS, holders | latch, restore and output PMOS |
| deep n-well ring at vtop | p-well holes at vmid (top NMOS), at drive_neg and at drive_pos (shields), n-well part for the top PMOS | p-well hole at vmid (input stage, drive, top bypass NMOS), n-well part for the top PMOS |
| deep n-well ring at vdd | none | p-well holes at latch_neg, latch_pos (shield clamps), clamp_neg and clamp_pos (bypass clamps) |
| n-well of its own | latch_neg, latch_pos (clamps), clamp_neg, clamp_pos (bypass clamps) | drive_neg, drive_pos (shields) |

The ring of each deep n-well overlaps it by 0.4 um outside and 1.03 um inside, and every n-well of its own keeps 4.5 um from a deep n-well. Matched pairs (latch devices, pull-downs, bypass gates, restorer, capacitors) are drawn side by side, the second mirrored. A body tap follows every sixth device.

Both cells are clean in the kit's KLayout deck and in Magic's full rules, and LVS matches 52 devices (ls_up) and 53 devices (ls_dn) with their 10 ports (signoff/crossing.toml, development run of 2026-12-21). The cells measure 1875 um2 and 2540 um2 as drawn, most of it channel and capacitors.

## Extracted wiring

Magic's extraction (capacitance only) gives 230 fF of wiring on ls_up and 232 fF on ls_dn. The nets that the design depends on carry much more than the estimates that the schematic used:

| net | estimate (fF) | ls_up drawn (fF) | ls_dn drawn (fF) |
|---|---|---|---|
| latch_neg, latch_pos | 1.5 | 15.7, 19.0 | 16.4, 22.5 |
| shield_neg, shield_pos | 0.3 | 4.9, 6.0 | 3.5, 5.2 |
| drive_neg, drive_pos | 1.0 | 33.7, 28.3 | 27.7, 22.0 |
| shift_neg, mux_neg, out | 0.5 each | 4.4, 4.7, 2.2 | 4.1, 6.2, 3.6 |

The drawn figures are totals to every other net. About 6 to 9 fF of each latch net is coupling to its own drive, which moves with it and helps.

## The crossing testbench on the drawn pair

The crossing testbench was run on the drawn pair at every corner. signoff/crossing.toml holds the pair alone (crossing_pair, ideal selects that follow vmid in place of the mode detector), and the crossing testbench of signoff/stacksram.toml runs the same pair with the schematic mode detector. Their peaks agree within 1 mV (CI run of 2026-12-21):

| corner | worst pair (V) | device |
|---|---|---|
| tt | 2.017 | ls_up clamp PMOS XCN, drain-source, just after the return to stacked |
| ss | 1.853 | ls_dn shield pull-down XDN, gate-source, at the first stacked edges |
| ff | 2.031 | ls_up clamp PMOS XCN, drain-source, at the first stacked edges |
| sf | 1.914 | ls_dn shield XSN, drain-source, at the first stacked edges |
| fs | 2.029 | ls_up clamp PMOS XCN, drain-source, at the first stacked edges |

On the schematic with estimated wire loads the same testbench stayed at or under 1.937 V at every corner. The clamp's drain is the shield node, so it is the shield drain that lags the latch node. At nominal rails (vtop - vmid at VDD, vmid exact) the peak is 1.977 V at tt, 1.993 V at ff and 1.989 V at fs. The transition sweep gives up to 2.044 V (fs, 100 ns), and the flat correction up to 2.004 V (fs). Every latch flips, every output is right and every delay is found at every corner.

The top-rail charge of one edge (crossing_charge, tt) rose from 67 fC to 147 fC for the up cell and from 33 fC to 118 fC for the down cell, against the schematic without wire loads. In the up cell the latch pull-up supplies most of it: the latch node no longer reaches vtop by coupling and is pulled up the rest of the way through the 0.42 um PMOS, which also charges the capacitor by the shortfall. In the down cell the drive inverters run from vtop and charge the drive wiring directly.

## How sensitive the cell is

The schematic of ls_up without wire loads was run with capacitance added to one group of nets at a time, to vss (crossing and crossing_charge testbenches at tt, development runs of 2026-12-21):

| added | up charge per edge (fC) | worst pair (V) |
|---|---|---|
| none | 67 | 1.928 |
| 12 fF on each latch node | 97 | |
| 20 fF on each latch node | 115 | |
| 30 fF on each latch node | | 2.216 |
| 8 fF on each shield node | | 2.097 |
| 4 fF on each shield node | 86 | |
| 30 fF on each drive node | 94 | |
| 10, 10 and 5 fF on shift_neg, mux_neg and out | 90 | |
| 12 fF on each latch node and 4 fF on each shield node | | 2.057 |
| the same, with 10 um latch capacitors and 3 um shield capacitors | | 1.975 |

On the drawn layout, larger capacitors raise the charge and barely move the peak. With 12 um latch capacitors ls_up took 155 fC and peaked at 2.000 V, and the worst pair moved to the latch PMOS (drain-gate, at the first stacked edge), because the falling latch node now overshoots below vmid as the drive undershoots 0 V. The latch node has about 150 mV between too little coupling and too much. Doubling the latch NMOS (XKN, XKP, 0.84 um) to pull the low side down faster made it worse, 2.045 V and 184 fC, because the rising side must then overcome a stronger NMOS. With 3 um shield capacitors ls_up took 171 fC and peaked at 2.023 V, with 4 um ones 202 fC and 2.006 V, against 148 fC and 2.017 V with the 2 um ones. On an earlier layout (191 fC and 2.050 V as drawn), 10 um latch capacitors with 3 um shield capacitors gave 217 fC and 1.998 V, and 12 um with 4 um gave 254 fC and 2.076 V.

## Layouts tried

| layout of ls_up | worst latch, shield net (fF) | up charge (fC) | worst pair at tt (V) |
|---|---|---|---|
| one row, every net in one channel above it | 44, 12 | not run | 2.154 |
| two rows facing one channel, capacitors under the channel | 37, 17 | not run | not run |
| hot n-wells beside the shields, capacitors over the upper row | 32, 8 | not run | 2.148 |
| latch devices gathered beside the shields, spare tracks | 28, 8 | not run | 2.056 |
| shortest contacted diffusion and a 1.38 um device pitch | 28, 9 | not run | 2.050 |
| supplies nearest the upper row, output stage gathered | 28, 9 | 191 | not run |
| latch, shield and output nets behind the upper row | 21, 6 | 155 | 2.026 |
| capacitors beyond those tracks (as drawn) | 19, 6 | 148 | 2.017 |

Each row is a development run of 2026-12-21 with ls_dn from its schematic. The last row gives the same peak with the drawn ls_dn.

For ls_dn, drawing the shields in the upper row beside the drive inverters cut its charge to 93 fC and raised its own peak to 2.09 V, so the shields stay beside their clamps.

## The macro with the drawn cells

signoff/stacksram.toml now simulates every crossing of the macro from these layouts. The crossing testbench at tt (development runs of 2026-12-21) gives stacked delays of 0.99 ns and 1.24 ns for the up cell (0.43 and 0.50 ns with estimated wire loads) and 0.91 and 1.12 ns for the down cell (0.35 and 0.44 ns), and flat delays of up to 2.79 ns and 1.95 ns (1.20 and 0.57 ns). In the CI run of 2026-12-21 this shows in every timed row:

| row | drawn cells | schematic with estimated wire loads |
|---|---|---|
| read_access at ss (ns) | 8.14 | 5.65 |
| read_access at sf (ns) | 7.96 | 5.28 |
| enable margin, flat, ff (ns) | -0.31 | 0.52 |
| checkerboard, flat, ff (wrong bits) | 24 | 0 |
| top_rail_current at tt (uA) | 152.2 | 119.8 |

The schematic column is from development runs of 2026-12-21, except the flat enable margin, which is from the CI run of 2026-12-20. The read_access figure at ss comes from the CI run's own deck, which CI stopped at its 15-minute limit and which then ran to its end by hand in 12 minutes. The access testbenches now have 30 minutes. With the enable margin negative, the column selects of a flat read at ff settle after the wordline enable, and reads of row 0 at columns 1 to 3 return the word of the column before. A longer enable delay would mend the checkerboard but add to read_access at ss, so both wait for a faster crossing cell.

## What is open

The cell was sized for wiring it cannot have. With its drawn wiring it misses the 1.98 V limit by up to 51 mV in the crossing testbench and by up to 64 mV in the transition sweep, both at the fast corners, its top-rail charge more than doubles, and its delays grow 2.3 to 2.6 times. Every row this moves stands in signoff/pending.

Two repairs are open. The layout gives every net a track in a channel and stubs of several micrometres, and puts each inverter's NMOS and PMOS in different wells far apart. Drawing each domain's NMOS and PMOS facing each other across a short channel, gates aligned, would shorten the input-stage, drive and output nets that set the delays. The cell itself must then tolerate the wiring that remains: the latch and shield nets must reach the hot wells, which keep 4.5 um from every deep n-well, so the shield drain must follow the latch node with several femtofarads of its own wiring, and the latch node must reach its rail by coupling with about 15 fF on it. The experiments above leave the latch node about 150 mV between too little coupling and too much.
