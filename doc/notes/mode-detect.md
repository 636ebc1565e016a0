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
