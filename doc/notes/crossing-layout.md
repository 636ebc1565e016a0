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

## Resized for the drawn wiring

The crossing testbench on the drawn pair showed where the stress came from. At the falling latch node of ls_up, the drive fell 1.75 V in about 0.4 ns while the latch node fell only 1.47 V by coupling, and it then lagged its drive by up to 2.03 V at ff. The clamp is off while the latch node is low, so the clamp took that whole span. The falling node had two things against it. Its latch PMOS stayed on until the other latch node rose, and the other node rose only one drive stage later, because drive_pos was taken from drive_neg, whose inverter carries the capacitor. The latch wiring also lowered the coupling ratio to about 0.9.

Each change below was first tried on the extracted netlist of the drawn pair, with device widths, capacitor sizes and the XI2 gate edited in place, crossing_pair testbench (development runs of 2026-12-21). The ss column gives the worst pair and, in brackets, the time to correct the up latch started wrong while stacked.

| change to the drawn cells | ff (V) | tt (V) | ss (V) | up delays at ss (ns) | charge up, down at tt (fC) |
|---|---|---|---|---|---|
| none | 2.031 | 2.017 | 1.853 (11.7 ns) | 1.48, 2.11 | 147, 118 |
| every wiring capacitance halved | 1.984 | 1.973 | | | 108, 75 |
| every wiring capacitance cut to 30% | 1.956 | 1.948 | | | 93, 58 |
| latch capacitors 10 um | 1.977 | | | | 150, 118 |
| latch capacitors 11 um | 1.958 | | 2.432 | 1.42, 2.25 | 152, 118 |
| pull-downs XDN and XDP 1.0 um | 1.992 | | | | |
| latch capacitors 10 um, pull-downs 1.0 um | 1.954 | | | | 187, 118 |
| drive_pos taken from input_b | 2.046 | | 1.848 (11.7 ns) | 1.30, 1.20 | 122, 122 |
| the same, XI1 1.5 times wider | 2.019 | | | | |
| the same, XI1 twice as wide | 1.995 | | | | |
| and latch capacitors 10 um in both cells | 1.954 | 1.966 | 2.366 (26 ns) | 1.04, 1.18 | 118, 124 |
| and latch capacitors 9 um in both cells | 1.971 | 1.986 | 2.115 (14.6 ns) | 1.11, 1.19 | |
| and pull-downs 0.7 um | 1.965 | 1.971 | 1.815 (9.6 ns) | 1.33, 1.18 | 129, 127 |

Larger latch capacitors raise the coupling ratio but slow the correction of a latch started wrong while stacked, which at ss is done by the shield-gated pull-down against the capacitor. Before that correction ends, the first edge drives the latch node far past vmid (2.43 V on the latch PMOS with 11 um capacitors). Wider pull-downs bring the correction back under 10 ns, at some cost in top-rail charge, because they conduct for a moment in every rising edge before the shield node follows.

The last row was drawn and met the stacked row at every corner, but the transition sweep then gave 2.091 V at tt with a 100 ns input edge (crossing_edge testbench, development run of 2026-12-21), on the down cell's shield PMOS, drain-source. input_b is the node that the input follows, and for a slow input it drifts by about 1 V before the feedback snaps it, so a drive inverter on input_b makes a slow edge. drive_pos is now taken from sense, which the loop squares, through an inverter of its own (XSB) that drives only the XI2 gates. drive_pos then lags drive_neg by that light stage instead of by the loaded drive inverter. These variants were run on the extracted netlist of the drawn last row, crossing_pair at tt, ff and fs and crossing_edge at those corners with 10, 30 and 100 ns edges (development runs of 2026-12-21):

| XSB (um) | XI1 (um) | worst pair, tt, ff, fs (V) | worst transition (V) |
|---|---|---|---|
| none, drive_pos from input_b | 2/4 | 1.972, 1.967, 1.961 | 2.091 |
| 0.42/0.84 | 1/2 | 1.982 at ff | |
| 0.84/1.68 | 1/2 | 1.986 at ff | |
| 0.42/0.84 | 1.5/3 | 1.968, 1.978, 1.977 | 1.991 |
| 0.84/1.68 | 1.5/3 | 1.961, 1.978, 1.965 | 1.981 |
| 1.26/2.52 | 1.5/3 | 1.964, 1.974, 1.964 | 1.976 |
| 0.84/1.68 | 1.25/2.5 | 1.962, 1.969, 1.959 | 1.974 |

The read path at ss then waits on the fall of ls_dn, 1.97 ns with the last row's drives, most of it the output NAND pulling shift_neg up after a latch node that falls only to about 0.45 V by coupling and then slowly through its long latch NMOS. The output NAND and its PMOS at 1.68 um instead of 0.84 um bring that fall to 1.72 ns at ss on the drawn cells. The ls_dn output stage runs from vdd, so it costs no top-rail charge. The ls_dn latch NMOS at L 0.3 um instead of 0.5 um gave another 0.07 ns, but at sf the ls_dn correction of a latch started wrong while stacked then took 15 ns, and the first edge after it put 2.094 V on its pull-up XDN, gate-source, so the latch NMOS stays at 0.5 um.

The last row, drawn with that output stage, gave 1.971 V at worst on the drawn pair and 1.983 V in the transition sweep (fs, 100 ns edge), on the up cell's pull-down XDN, gate-source, as the falling latch node lagged (development runs of 2026-12-21). On its extracted netlist, XSB at 1.26/2.52 um gave 1.972 V and 1.961 V on the pair at ff and fs, and 1.973 V and 1.963 V with the 100 ns edge, so XSB is drawn at that size.

## The resized cells

The cells as drawn now have 9 um latch capacitors, XSB at 1.26/2.52 um feeding XI2, XI1 at 1.25/2.5 um, 0.7 um shield-gated pull-downs in both cells, and the ls_dn output NAND and its PMOS at 1.68 um. They are DRC clean and LVS matched with 54 devices (ls_up) and 55 devices (ls_dn), measure 1994 um2 and 2688 um2, and carry 247 fF and 253 fF of extracted wiring (signoff/crossing.toml, development run of 2026-12-21). The crossing testbench on the extracted pair with ideal selects gives (development runs of 2026-12-21):

| corner | worst pair (V) | device | up rise, fall (ns) | down rise, fall (ns) | flat up rise, fall (ns) |
|---|---|---|---|---|---|
| tt | 1.967 | ls_dn shield XSP, drain-source, at the first stacked edges | 0.97, 0.88 | 0.75, 0.96 | 1.94, 2.05 |
| ss | 1.804 | ls_dn shield XSP, drain-source | 1.47, 1.37 | 1.17, 1.73 | 4.83, 4.43 |
| ff | 1.971 | ls_up clamp XCN, drain-source, just after the return to stacked | 0.85, 0.75 | 0.66, 0.81 | 1.40, 1.71 |
| sf | 1.812 | ls_dn shield XSN, drain-source | 1.23, 1.21 | 1.06, 1.63 | 4.92, 4.44 |
| fs | 1.961 | ls_up clamp XCN, drain-source, just after the return to stacked | 1.02, 0.89 | 0.73, 0.94 | 1.52, 1.91 |

A latch started wrong while stacked is corrected in 9.5 ns (ls_up) and 4.2 ns (ls_dn) at ss, and in 8.8 to 10.2 ns (ls_up) and 3.9 to 4.5 ns (ls_dn) over the ten mismatch samples at ss, whose worst pair is 1.795 V (crossing_mismatch testbench, development run of 2026-12-21). The top-rail charge of one edge at tt is 131 fC for the up cell and 144 fC for the down cell (crossing_charge testbench, development run of 2026-12-21), against 147 fC and 118 fC before the resize. The down cell's drives run from vtop and now switch a wider XI1 and XSB.

## What is open

The stacked row of the drawn pair is met at every corner with 9 mV to 19 mV in hand at tt, ff and fs, and the transition sweep misses by 2 mV in one case of 35 (1.982 V at tt, 100 ns edge). In that case the down cell's drive_pos rises 70 mV over vtop as its latch node settles, while the latch node stands 50 mV short of vdd, and the shield-gated pull-up XDP takes the sum gate-source. On the extracted netlist, a wider XSB (1.68/3.36 um), a narrower XI1 (1/2 um) or narrower pull-ups (0.42 um) in the down cell gave 1.985 V, 1.984 V and 1.991 V, and a wider XI2 (1.5/3 um) 1.990 V (development runs of 2026-12-21). The cells still carry several times the wiring that was estimated before they were drawn, and the table above shows what that costs. A layout with half the wiring would take about 40 fC less from vtop on each edge and give about 40 mV more margin. Drawing each domain's NMOS and PMOS facing each other across a short channel, gates aligned, and letting nets with short spans share tracks, would shorten the input-stage, drive and output nets. The latch and shield nets must still reach the hot wells, which keep 4.5 um from every deep n-well.

## A wider shield-gated pull-up in the down cell

The one transition over the limit (1.982 V at tt with a 100 ns edge, on ls_dn's XDP, gate-source) is set by the drive overshooting vtop by about 60 mV while the rising latch node still stands short of vdd. The overshoot is the same at every edge (drive_pos peaks at 3.69 V to 3.70 V against vtop at 3.64 V with 1 ps, 10 ns and 100 ns edges); the slow edge adds about 20 mV of latch lag. XDP is the device that pulls that latch node up from the shield, so a wider XDP shortens the lag that it takes across gate-source.

On the extracted netlist of the CI run of 2026-12-21, with only the width of ls_dn's XDP edited in place (0.7 um to 1.0 um, junction areas left as drawn; XDN, its match on the other side, not changed), every case of the crossing testbenches was run again (development runs of 2026-12-21):

| testbench | as drawn (V) | XDP 1.0 um (V) | XDP 1.0 um, latch PMOS XKP 0.84 um (V) |
|---|---|---|---|
| crossing_edge, tt, 100 ns edge | 1.9824 | 1.9673 | 1.9665 |
| crossing_edge, worst of the 35 cases | 1.9824 (tt, 100 ns) | 1.9728 (ff, 3 ns, the up cell) | 1.9728 (ff, 3 ns, the up cell) |
| crossing, worst corner | 1.9711 (ff) | 1.9711 (ff) | 1.9711 (ff) |
| crossing_flat, tt and fs | 1.9993, 2.0248 | 2.0020, 2.0284 | 2.0018, 2.0285 |

Edge, flip, output and wrong-start errors stayed 0 in every case, and the mode-change errors stayed at 2 to 4 as drawn. XKP at 0.84 um adds nothing.

The read path rules the change out. The access testbench on the same extracted netlist with XDP at 1.0 um gave 11.75 ns at ss and 14.20 ns at sf, against 7.87 ns and 7.25 ns as drawn (development runs of 2026-12-21): on a read the wider pull-up holds up the falling latch node of ls_dn, which the output NAND waits on. With XDP and its match XDN both at 1.0 um, access was 10.64 ns at ss and 13.89 ns at sf, the crossing testbench at ss missed one latch sample (flip_errors 1), and the transition sweep at ss with VDD at 1.80 V (the project's ss_high_cold corner) rose to 1.991 V, while tt with a 100 ns edge came to 1.972 V. So the pull-ups stay at 0.7 um, and the transition sweep needs a cure that leaves the falling latch node free, such as less overshoot of the drive past vtop.

## A maximum input transition

Three recorded attempts on the 100 ns case (the drive sizes of the table under Resized for the drawn wiring, XDP at 1.0 um, and XDP with XDN at 1.0 um) either stayed over the limit or slowed read access at ss past 8 ns. The crossing cell therefore has a maximum input transition of 3 ns, 10 % to 90 % at its input. The transition sweep of the CI run of 2026-12-21 holds it with a factor of three at every corner:

| corner | worst pair, 1 ps to 10 ns (V) | 30 ns (V) | 100 ns (V) |
|---|---|---|---|
| tt | 1.966 | 1.972 | 1.982 |
| ss | 1.798 | 1.799 | 1.802 |
| ff | 1.973 | 1.972 | 1.969 |
| sf | 1.839 | 1.824 | 1.830 |
| fs | 1.968 | 1.969 | 1.963 |

At the crossings of make corners, the 10 ns edge gives 1.9802 V at ss, 1.80 V, -40 C, and the 3 ns edge 1.9751 V (development run of 2026-12-22 with the cells redrawn for ordered selects), so the bound holds there with a factor of a little over two. The crossing testbench misses at that corner with fast edges as well (Corner crossings).

Row crossing_edge_bound_terminal_v holds the sweep up to 10 ns, and row crossing_input_edge holds the macro to the bound: the stress testbench's post step (stacksram/edges.py) measures every full 10 % to 90 % transition at the input of every crossing cell, against the rails of the domain that drives it, over the whole run with both mode changes. The stress testbenches of the CI run of 2026-12-21, read again with it, give 0.15 ns at tt, 0.22 ns at ss, 0.14 ns at ff, 0.25 ns at sf and 0.14 ns at fs, each on a down crossing's rising input (84 to 88 transitions at 16 inputs). Row crossing_edge_terminal_v stays in the sweep up to 100 ns, unmet and listed with its three attempts.

## Redrawn with ordered selects

Each cell now has separate selects for its sending side (snd), its receiving side's holders and restore gates (rel) and its output mux (sel), twelve ports in all, and each clamp holder is a short switch in series with a weak device of L 4 um that is always on (mode detector notes, Ordered selects for each side). layout/crossing.py draws a long device with its source and drain columns moved out to clear the gate, five columns from it for L 4 um. In the up cell the clamp nodes, which only the weak devices hold, run between the vtop and vmid tracks. With rel on the track beside them, as first drawn, the fall of rel kicked a clamp node below vmid and put 2.058 V on a restore gate, source-body, at tt (crossing testbench on the extracted cells, development run of 2026-12-22).

The cells are DRC clean and LVS matched with 56 devices (ls_up) and 57 devices (ls_dn), measure 2524 um2 and 3209 um2, and carry 274 fF and 276 fF of extracted wiring. The crossing pair alone gives 1.967 V at tt, 1.804 V at ss, 1.971 V at ff, 1.811 V at sf and 1.961 V at fs (signoff/crossing.toml, development run of 2026-12-22). The crossing testbench with the mode detector gives at most 1.971 V (ff), with no output off its level through either mode change at any corner (development runs of 2026-12-22).
