# Mode detector notes

## Bypass read wrong after the return to stacked

With the clock stopped and the rails rising from flat to stacked, every crossing kept its bypass selected until its receiving detector half switched, at vmid 0.94 V to 1.00 V at ss and sf. Once vmid passed VDD/2 the bypassed high of an up crossing (vdd) stood below the threshold of the top-domain output inverter, so every up output went high whatever its input, and the macro took the all-ones word as an access (stress testbench at ss). The down crossings had the mirror fault.

Each half is now a ratioed inverter with an LVT input device, a long weak load and a feedback device for hysteresis, so the shifter is selected before vmid reaches VDD/2. The inverter draws current only while vmid ramps. Thresholds from a detector-only ramp of 500 ns each way, development runs on 2026-12-21:

| corner | VDD (V) | vtop - vmid - VDD (mV) | bottom half rising, falling (V) | top half rising, falling (V) |
|---|---|---|---|---|
| ss, -40 C | 1.62 | -30 | 0.594, 0.339 | 0.650, 0.508 |
| fs, 85 C | 1.80 | +30 | 0.553, 0.411 | 0.143, 0.051 |

The earlier detector switched at 0.96 V and 0.97 V at ss, -40 C, and its bottom half at 0.98 V at fs.

The top half's thresholds spread much more than the bottom half's, from 0.14 V (fs, 85 C) to 0.65 V (ss, -40 C), because its LVT PMOS sits near threshold while its load is in strong inversion. The falling threshold of 51 mV at fs and 85 C leaves little room above the ripple.

## Outputs wrong while the halves disagree

The crossing testbench checks every output through both mode changes with both static input values. It fails at tt and ss in the change to flat (development runs on 2026-12-21):

| corner | output | input | miss from its rail (V) | cause |
|---|---|---|---|---|
| tt | ls_dn | low | 1.80 | bottom half flat, top half still stacked |
| tt | ls_dn | high | 1.80 | as above, and again on the return |
| tt | ls_up | low | 1.40 | mux handover |
| ss | ls_up | low | 1.65 | mux handover |
| ss | ls_dn | high | 0.73 | bottom half flat, top half still stacked |

While the sending half of a crossing says stacked and its receiving half says flat, the sending side's holders put the same level on both bypass paths (vdd in ls_up, vmid in ls_dn), the clamps pass it, and both restored nodes take it. The mux then hands that level to the output, and both flat-mode correction devices pull on the latch (the ls_dn latch node rose to 1.28 V at tt). ls_up is safe only if the top half is the more stacked of the two, and ls_dn only if the bottom half is, so no ordering of two shared halves protects both cells.

When the receiving half switches to flat, the mux moves to a restored node that its holder kept at vmid, and the output glitches until the bypass has lifted that node. This costs up to 1.65 V of output for about a nanosecond.

Both faults are open. Separate early and late selects for the sending and receiving side of each cell would fix the first, but they change the cell's ports and the macro's wiring. Releasing the restore holders one gate delay before the mux moves would fix the second.

On the whole macro (stress testbench at ss, development run on 2026-12-21) the lower thresholds removed the wrong access after the return to stacked, but row 15, column 3 still reads 1111 where 1010 was written, first at the flat read after the change to flat. The macro takes an access while the up outputs glitch in the change to flat, which matches the mux handover above. The stress figure of that run is 1.979 V, in the row decoder.

## Ordered selects for each side

Each half of the detector now gives three selects, and each crossing takes the ones that fit its sides. The sending side of a crossing (the bottom half for an up cell, the top half for a down cell) takes snd, from an early stage that trips near VDD less a threshold. The receiving side takes rel for its clamp holders, restore gates and restore holders, and sel for its output mux (and, in the down cell, the output NAND and its holds), both from the late stage above. rel lets go at once when the late stage says flat and holds again only after a delay, and sel moves to the bypass only after that delay and returns at once, so that the mux never takes a restored node before it has settled.

| stage | devices | purpose |
|---|---|---|
| early, bottom | LVT NMOS 0.42/4 against LVT PMOS 4/0.5, PMOS 0.42/8 feedback | snd of every up crossing |
| early, top | LVT NMOS 16/0.5 against LVT PMOS 1.68/2, NMOS 0.42/8 feedback | snd_t of every down crossing |
| late, each half | as before | rel and sel |
| delay, each half | two inverters of L 0.5 um, each into a 100 fF MIM capacitor | rel held late, sel moved late |

Both early stages use LVT devices on both sides, so that they have no dead band at 1.62 V and -40 C. A first delay of four inverters of L 2 um without capacitors kicked its own nodes 0.36 V past vtop through the gate-drain capacitance of the long devices when the late stage switched (2.19 V at tt), so each stage now charges a capacitor.

The mode_detect testbench runs the detector alone through both mode changes, with the rails at their worst difference and vmid through the regulator's 100 ohm with its ripple, and each select loaded with 120 fF. It gives these levels of vmid at each edge and these gaps (development runs of 2026-12-22):

| corner | snd, down and up (V) | snd_t (V) | rel (V) | rel_t (V) | smallest gap (ns) |
|---|---|---|---|---|---|
| tt | 1.23, 1.30 | 1.25, 1.32 | 0.41, 0.57 | 0.31, 0.43 | 4.9, mux to hold, up cell |
| ss | 0.92, 1.00 | 1.04, 1.16 | 0.35, 0.63 | 0.47, 0.65 | 9.0, mux to hold, up cell |
| ff | 1.39, 1.44 | 1.30, 1.36 | 0.37, 0.51 | 0.12, 0.23 | 4.0, mux to hold, up cell |
| sf | 0.87, 0.93 | 1.10, 1.23 | 0.33, 0.56 | 0.52, 0.69 | 6.9, mux to hold, up cell |
| fs | 1.45, 1.51 | 1.24, 1.30 | 0.42, 0.58 | 0.06, 0.19 | 5.1, release to mux, up cell |

The sending side of every cell opens 85 ns to 390 ns before its receiving side lets go, and closes 65 ns to 370 ns after the receiving side holds again. Row mode_order holds the smallest of the eight gaps to 3 ns, and two more rows count selects that switch twice in one ramp or not at all. With ramps of 100 ns and 50 ns in place of 0.5 us, the smallest gap is 6.8 ns and 3.8 ns at sf, 8.9 ns and 5.7 ns at ss, and 5.0 ns and 5.1 ns at fs, and no select switches twice (the same testbench with its ramp edited, development runs of 2026-12-22).

The clamp holders of both cells are now a short switch in series with a weak device that is always on (L 4 um). Between snd and rel the sending side passes its levels while the receiving side is still held, and with the earlier holders of L 0.15 um the clamp that passes a high then fought its holder with its source junction forward-biased, about 27 uA a crossing at tt and 40 uA at ff in the runs of the review of the ordered mode selects. The weak holder gives way, and the clamp node follows the pass node until the restore gates open. A first weak holder of L 4 um switched by rel itself kicked the clamp node 0.5 V below vmid through its own gate capacitance when rel fell (2.32 V on the restore gate XRAP, source-body, at tt), so the long device is now on all the time and only the short switch moves.

Two more failures came up while the early stages were built. With only the late stages given a starting state, the operating point left the top early stage at its metastable point at ss (its node 0.63 V over vmid, with its feedback on), and the crossing testbench then stopped at 15 ns with a time step too small. Every testbench now starts both early stages in the mode of its rails, by .ic in the crossing testbenches and by a hold in the macro testbenches. Feedback devices of L 20 um in the early stages also stopped the crossing testbench at ss with a time step too small, at the moment the top early stage switched, and L 8 um does not. The stack nodes of the release NAND and the select NOR float while both their inputs are off, and one reached 1.951 V drain-source at tt, so each carries a MOS capacitor of 1 by 1 um and the gates are narrower (crossing testbench, development runs of 2026-12-22).
