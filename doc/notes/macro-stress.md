# Terminal voltage of the whole macro

## Failing case

The stress testbench writes and reads stacked, changes to flat with the clock held high after a write, reads and writes flat, changes back with the clock held low, and reads every word back. In the CI run of 2026-12-20 (schematic, crossing cells of stress attempt 2) the worst terminal pair was over the specification's 1.98 V at four corners.

| corner | worst (V) | device | pair |
|---|---|---|---|
| tt | 2.146 | row_decoder, top NMOS of a low-predecoder NAND3 | drain-source, read edge |
| ss | 1.971 | the same device | drain-source, read edge |
| ff | 2.128 | controller, kit dlygate4sd3_1 of the act limiter | drain-gate, clock edge |
| sf | 3.122 | mode_detect and decap at 0 ns | gate-body, operating point |
| fs | 2.106 | controller, kit dlygate4sd3_1 of the act limiter | drain-gate, clock edge |

At tt, 61 of 3247 MOS were over: 17 in the row decoder (the NAND3 stacks and the first stage of the enable delay), 42 in the seven kit delay cells of the act limiter, and one each in the kit clock gate and the limiter's and2b_1. The crossing cells, the column periphery and the mode detector stayed under the limit during the run at tt.

## Cause

Every excess at tt, ff and fs falls on a switching edge of an ordinary static gate, none on a mode change. A fast input edge couples through the gate-drain capacitance and carries the output past its rail before the gate has switched, and the middle node of a series stack swings the other way. At 1.80 V the rule leaves 180 mV for both together. The kit's dlygate4sd3_1 exceeds it on its own between 0 V and VDD.

At sf the operating point put vmid near 3.1 V before the first time step, so the peak is at 0 ns and comes from the start of the transient, not from the circuit in use. The operating point of the macro at sf must be pinned (latch initial states, or a ramp of the rails as in the start-up testbench) before that corner's figure means anything.

## Next attempt

The terminal_voltage row stays unmet with these figures. The decoder's NAND3 stacks need a node capacitance or a shorter stack and slower input edges, and the act limiter needs kit cells whose internal nodes stay within the rails. The rule is never eased.

## Row decoder with held stack nodes

The stress testbench was run again at tt after the row decoder's stack nodes were given keepers and its enable delay was rebuilt (see the row decoder's stress note). The controller and every other block were unchanged. Figures are from development runs on 2026-12-21.

| run | worst (V) | device | pair | moment |
|---|---|---|---|---|
| stress, tt, before the change | 2.146 | row_decoder, top NMOS of the low-predecoder NAND3 (xpa2_b) | drain-source | 81.7 ns, read edge |
| stress, tt, after the change | 2.345 | ls_dn shield (xsn) of all four down crossings | drain-source | 12.3 ns, before the first access |
| the same run from 20 ns on | 2.130 | controller, kit dlygate4sd3_1 of the act limiter (xdelay3) | drain-gate | 22.0 ns, clock edge |

From 20 ns on, every device over 1.98 V is inside the controller's kit cells: the seven dlygate4sd3_1 stages (up to 2.130 V), the clock gate dlclkp_1 (2.108 V) and the limiter's and2b_1 (2.051 V). The worst row-decoder device is a PMOS of the enable delay at 1.946 V, and the worst down-crossing shield reaches 1.965 V.

The 2.345 V peak is a starting-state fault of the testbench, not of the decoder. The operating point of the changed netlist came out with 52 bit cells and the hold latches of all four sense amplifiers balanced near mid-swing, and vmid at 1.845 V. Each down crossing then sat with its input 0.86 V above vmid until the hold latch resolved at 12.2 ns, which is the slow-input case of the down crossing that the design review already lists. The same fault at sf gave the 3.122 V figure above. Every macro testbench needs a defined starting state before its figure at 0 ns means anything.

The access testbench gave, after the change:

| corner | read access (ns) | bitline differential (mV) | clock to act (ns) | enable margin (ns) |
|---|---|---|---|---|
| ff | 3.49 | 263 | 0.35 | 0.49 |
| ss | 6.61 | 280 | 0.71 | 1.99 |

The new enable delay spreads wider across corners than the old chain. It is 0.07 ns shorter at ff and longer at ss, so read access at ss rose from 6.22 ns to 6.61 ns.

## Act gate in place of the kit cells

The stress testbench was run again at tt with the act gate in the controller and the enable delay of twelve L 0.35 um inverters in the row decoder (development run on 2026-12-21). Every word read back right. Over the whole run the worst pair is again in the down crossings before the first access, and from 20 ns on every device stays under 1.98 V.

| window | worst (V) | device | pair | moment |
|---|---|---|---|---|
| whole run | 2.280 | ls_dn shield (xsn) of all four down crossings | drain-source | 11.2 ns, before the first access |
| whole run, next | 2.088 | ls_dn clamp (xcn) and pull-down (xdn) of all four down crossings | drain-gate | 11.7 ns |
| from 20 ns on | 1.968 | row_decoder, PMOS of the second enable-delay inverter (xdl2) | drain-source | 1581 ns, read edge |

The peaks before 20 ns come from the starting state. The operating point leaves latches balanced near mid-swing, and each down crossing sits with a slow input until its sense amplifier's hold latch resolves. These figures therefore mean nothing about the circuit in use, and the peaks are judged from about 20 ns on.

From 20 ns on, the worst device of each group is:

| group | worst (V) |
|---|---|
| row decoder enable delay | 1.968 |
| ls_dn (down crossings) | 1.953 |
| kit inv_2 on dout (testbench load) | 1.937 |
| ls_up (up crossings), act crossing | 1.898 |
| act gate | 1.893 |
| ls_up, address and data crossings | 1.877 |
| mode detector | 1.874 |
| kit clkbuf_4 and buf_2 pin drivers (testbench) | 1.865 |
| kit buf_4 pin buffers on dout | 1.860 |

The kit delay cells, clock gate and and2b_1 are gone, and with them every peak that the controller held. The enable delay now leaves only 12 mV of the rule at tt, against 34 mV for the rail-side stages it replaced, and no macro run has been made at ff, fs or ss with it.

The access testbench gave, with the same netlist:

| corner | read access (ns) | bitline differential (mV) | clock to act (ns) | enable margin (ns) |
|---|---|---|---|---|
| ff | 3.59 | 265 | 0.18 | 0.59 |
| fs | 4.20 | 241 | 0.22 | 0.76 |
| ss | 6.17 | 281 | 0.31 | 1.55 |

The enable margin at ff is back above the 0.57 ns of the first macro, and read access at ss is 6.17 ns against 6.61 ns with the rail-side enable delay and 6.22 ns in the CI run of 2026-12-20. The bitline differential at fs is 241 mV against 283 mV in that CI run, because the replica still carries a copy of the old NAND3 (see the row decoder's stress note).

## With the drawn crossing cells

With ls_up and ls_dn simulated from their extracted layouts, the stress testbench gives these worst pairs (CI run of 2026-12-21):

| corner | worst (V) | device | pair | moment |
|---|---|---|---|---|
| tt | 1.988 | shield pull-down XDN of the dout1 down crossing | gate-source | 1625 ns |
| ss | 1.876 | | | |
| ff | 1.986 | clamp PMOS XCN of the din1 up crossing | drain-source | 42 ns |
| sf | 1.956 | | | |
| fs | 1.982 | clamp PMOS XCN of the din3 up crossing | drain-source | 42 ns |

Every device over 1.98 V is in a crossing cell, and the cause is the drawn cell's wiring (doc/notes/crossing-layout.md). The read-back after the mode changes misses 4 bits at tt, ss, sf and fs and 6 at ff, from the same early access during the change to flat.


## With the resized drawn cells

With the drawn cells resized for their wiring (doc/notes/crossing-layout.md), the stress testbench gives (development runs of 2026-12-21):

| corner | worst (V) | device | pair | moment |
|---|---|---|---|---|
| tt | 1.978 | shield PMOS XSP of the dout0 and dout2 down crossings | drain-source | 64.4 ns |
| ss | 1.836 | latch NMOS of the bit 0 and bit 3 sense amplifiers | drain-source | 1590.9 ns |
| ff | 1.961 | shield PMOS XSP of the dout2 down crossing | drain-source | 63.8 ns |
| sf | 2.005 | output PMOS XOP of the act up crossing | drain-gate | 848.4 ns, flat |
| fs | 1.946 | shield PMOS XSP of the dout0 down crossing | drain-source | 64.4 ns |

The ss figure is from the CI run of 2026-12-21, which gave the same figures as these runs at the other corners. At tt the macro's mid-rail stands about 60 mV over VDD while the data are read, so each ls_dn shield rests at 1.86 V across drain-source before its drive rises, and a lag of its latch node of only 0.12 V reaches the limit. At sf the act crossing misses in flat mode. After the change to flat, the high latch node of that crossing stood near mid-rail (0.8 V to 1.0 V) while its 0.42 um latch PMOS recharged the 165 fF capacitor, and the next falling drive coupled it to 0.38 V below vmid, which put 2.005 V between the output PMOS's drain and gate. The act crossing switches on every cycle, so its capacitor never settles between flat edges. The read-back still misses 4 bits at each of these corners, from the access taken during the change to flat.

## Attempts so far

| attempt | worst pair (V) | device, pair, moment | run |
|---|---|---|---|
| first macro | 2.146 at tt | row decoder, top NMOS of a low-predecoder NAND3, drain-source, 81.7 ns | CI run of 2026-12-20 |
| row decoder with held stack nodes | 2.130 at tt from 20 ns on | controller, kit dlygate4sd3_1 of the act limiter, drain-gate, 22.0 ns | stress testbench, development run of 2026-12-21 |
| act gate in place of the kit cells | 1.968 at tt from 20 ns on | row decoder enable delay, drain-source, 1581 ns | stress testbench, development run of 2026-12-21 |
| drawn crossing cells | 1.988 at tt | shield pull-down XDN of the dout1 down crossing, gate-source, 1625 ns | CI run of 2026-12-21 |
| drawn cells resized for their wiring | 2.005 at sf | output PMOS XOP of the act up crossing, drain-gate, 848.4 ns, flat | CI run of 2026-12-21 |
| cells redrawn for ordered selects, clamp nodes beside the select tracks | 2.026 at sf | the same device, 848.5 ns, flat | stress testbench, development runs of 2026-12-22 |
| the same, clamp nodes between vtop and vmid | 1.976 at tt, met at every corner | shield PMOS XSP of the down crossings, drain-source, 64.4 ns | stress testbench, development runs of 2026-12-22 |

With the last row the row is met at every corner: 1.976 V at tt, 1.843 V at ss, 1.960 V at ff, 1.967 V at sf and 1.944 V at fs. At sf the act crossing in flat mode is still the worst device, 13 mV under the limit. Its latch node is held low by the flat-mode pull-down until the bypass has turned the restored nodes, so it has risen only part of the way when the next falling drive couples it below vmid, and the peak moves by tens of millivolts with the wiring around the restored nodes, as the last two rows show.
