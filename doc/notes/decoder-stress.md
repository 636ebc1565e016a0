# Terminal voltage in the row decoder

The row decoder was run alone, stacked at 1.80 V, with every input driven through a copy of the up crossing's output inverter and 10 fF of wire, the replica connected, and the column blocks replaced by their gate loads. The pattern steps through all 16 rows and 4 columns with a write or read in each cycle. The stress script was applied to the saved raw file. Figures come from development runs on 2026-12-21.

## Floating stack nodes

The first run reached 2.295 V at tt, on the top NMOS of a low-predecoder NAND3.

| gate | peak before (V) | stack node |
|---|---|---|
| low predecoder NAND3 | 2.295 | both nodes 0.50 V below vmid |
| high predecoder NAND2 | 2.105 | 0.30 V below vmid |
| column-select NAND2 | 2.078 | 0.30 V below vmid |
| wordline NAND2 | 1.983 | 0.18 V below vmid |

With wle low, the bottom device of a NAND3 is off. When the top address input is also low, the two stack nodes hang on the middle device alone, and a fall of its gate dumps its channel charge into them. The nodes then rest 0.4 V to 0.5 V below vmid for tens of nanoseconds while the output sits at vtop, and the top device sees VDD plus that dip. The static NAND2 gates do the same when both address inputs fall together.

Each stack node now has a 0.42 um keeper NMOS to vmid, gated by the complement of the input above it. The keeper conducts only while that device is off, so it opens no path from the output, and the node can never float below a device that sees the output. The complement is taken one gate earlier where the decoder has it (the crossing output for a buffered address bit), because a keeper that turned on one inverter late left a window in which the node still dipped 0.18 V at ff.

## Enable delay

The six long-channel inverters (0.42 um, L 0.5 um) of the first enable delay coupled every input edge 0.15 V to 0.23 V past the rail of their output, up to 2.031 V at tt, because the channel capacitance of a long device is large against its light output node.

Four stages that put L 0.8 um devices on the rail side of minimum-length switches, with a keeper on each inner node, removed that excess. They spread too widely across corners, though. The series switch and the long device together slow down at ss 2.4 times as much as at ff, while the crossings and the rest of the access path slow down about 1.8 times. The whole-macro access testbench then gave an enable margin of 0.49 ns at ff, against 0.57 ns before, and a read access of 6.61 ns at ss, against 6.22 ns.

Twelve plain inverters at L 0.35 um (0.42 um wide) then spread like the crossings. The act gate of the controller also raises act 0.17 ns sooner at ff than the kit cells did, so the chain had to grow at ff by that much as well as by the 0.08 ns of margin that was lost. Each output of that chain was loaded only by the next stage, and at 1.80 V and -40 C its input edges kicked it up to 0.2 V past its rail (Gate outputs kicked past their rail when cold).

The enable delay is now eight inverters at L 0.35 um, each with its own gate load on its output, an NMOS of 0.42/0.32 um on vmid and a PMOS of the same size on vtop. The load keeps the kick near 0.12 V when cold, and its length sets the delay at ff.

| enable delay | act to en_d, ff (ns) | act to en_d, ss (ns) | ss over ff | gate area (um2) | worst delay device (V) |
|---|---|---|---|---|---|
| six inverters, L 0.5 um (first macro) | 1.040 | 1.850 | 1.78 | 2.5 | 2.031 at tt |
| four rail-side stages, L 0.8 um | 0.947 | 2.246 | 2.37 | 3.7 | 1.946 at tt, whole macro |
| six rail-side stages, L 0.35 um, 0.84 um switches | 0.904 | 1.961 | 2.17 | | not run |
| eight inverters, L 0.35 um, each loaded by a 1 um MIM capacitor | 1.240 | 2.909 | 2.35 | 2.4 | 1.904 at ff |
| ten inverters, L 0.35 um | | | | 2.9 | 1.975 at tt |
| twelve inverters, L 0.35 um | 1.220 | 2.223 | 1.82 | 3.5 | 1.957 at ff |
| eight inverters, L 0.35 um, each output loaded by 0.42/0.32 um on both rails (final) | 1.219 | 2.189 | 1.80 | 4.5 | 1.920 at tt, 1.80 V, -40 C, control-path testbench |

Delays are from the decoder alone (act driven through a copy of the crossing's output stage, six cycles) and the worst device from the same testbench over its 23-cycle pattern (development runs on 2026-12-21). The final row's delays come from the decoder alone at the ss and ff sign-off corners (development runs on 2026-12-23), and its worst device from the control-path testbench. The MIM-loaded chain had the least overshoot but spread worst, because the capacitor is at its high corner at ss and its low corner at ff.

## Wire loads

The predecode, wordline-NAND, enable and stack nodes now carry estimated wire loads (0.2 fF on a stack node, 0.3 fF to 0.5 fF on a gate output inside the decoder). The decoder's own estimate on wle and en_d was cut to the wire inside the decoder (3 fF and 1 fF), because the array level already holds their run along the periphery to the replica and the write drivers (10 fF and 3 fF).

## Results

| run | worst decoder device (V) |
|---|---|
| decoder alone, tt, before | 2.295 |
| decoder alone, ff, before | 2.284 |
| decoder alone, tt, keepers and enable delay at L 0.65 um | 1.955 |
| whole-macro stress testbench, tt, rail-side enable delay (L 0.8 um), from 20 ns on | 1.946 |
| decoder alone, ff, twelve-inverter enable delay | 1.957 |
| whole-macro stress testbench, tt, twelve-inverter enable delay, from 20 ns on | 1.968 |
| control-path testbench, 1.80 V, -40 C, 2.5 ps steps, twelve-inverter enable delay, tt, ss, ff | 1.9788, 1.9790, 1.9782 |
| the same, eight-inverter enable delay with output loads, tt, ss, ff | 1.920, 1.920, 1.916 |

The twelve-inverter enable delay was not run alone at tt, fs or ss, and the whole-macro stress testbench has not been run at ff, fs or ss with it.

The replica still carries a copy of the old NAND3 without keepers. The real wordline now rises a little later against the replica's, so the bitline differential at ff fell from 308 mV to 263 mV. The copy should get the same keepers.

## Top-rail current

The current testbench at tt gave 175.2 uA with the final cell, against 173.9 uA in the CI run of 2026-12-20, so the change did not bring the decoder toward its 15 uA line. The decoder's share was not split out again. The enable delay at L 0.8 um has about 30% more gate area than the six stages it replaced, the keepers add junction and gate load, and only the smaller precharge driver and the shorter local wires on wle and en_d take charge away.

With the twelve-inverter enable delay and the act gate, the current testbench at tt gave 176.2 uA and read back without error (development run on 2026-12-21). The chain has 3.5 um2 of gate, a little less than the 3.7 um2 of the rail-side stages, but the decoder's share was not split out, so the 1 uA rise is not assigned to a block. The precharge driver was left at 2 um and 4 um, and a smaller one was not tried.
