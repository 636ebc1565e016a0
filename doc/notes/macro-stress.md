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
