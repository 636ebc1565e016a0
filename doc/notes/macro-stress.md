# Terminal voltage of the whole macro

## First run

The stress testbench writes and reads stacked, changes to flat with the clock held high after a write, reads and writes flat, changes back with the clock held low, and reads every word back (run `signoff sim signoff/stacksram.toml stress --corner tt`, schematic, crossing cells of stress attempt 2). Every word read back, and 117 of 3221 MOS exceeded 1.98 V. The worst was 2.165 V.

| block | devices over 1.98 V | worst (V) | pair | moment |
|---|---|---|---|---|
| row_decoder, NAND3 of the low predecoder (top NMOS) | 16 | 2.165 | drain-source | stacked read at 1581.7 ns |
| controller, kit dlygate4sd3_1 of the act limiter | 42 | 2.135 | drain-gate | stacked edges at 21 ns to 1623 ns |
| sense_amp, output latch | 32 | 2.057 | drain-gate | stacked read at 1587.4 ns |
| controller, kit dlclkp_1 and and2b_1 | 2 | 2.054 | drain-source | stacked edge at 20.2 ns |
| replica, write-timer stages | 25 | 2.032 | drain-source and gate-source | stacked read at 1583.2 ns |

The crossing cells and the mode detector stay under the limit in the macro, as they did alone.

## Cause

Every excess falls on a switching edge of an ordinary static gate and none on a mode change. A fast input edge couples through the gate-drain capacitance and carries the output past its rail before the gate has switched, and an internal node of a series stack (the NAND3's middle node, the delay cell's stacked devices) swings the other way. At 1.80 V the rule leaves 180 mV for that overshoot and undershoot together. The kit's dlygate4sd3_1 exceeds it on its own, between 0 V and VDD.

## Next attempt

The terminal_voltage row stays unmet at 2.165 V. The edges into the listed gates must be slowed against their loads, the series stacks given a node capacitance or a shorter stack, and the act limiter built from kit cells whose internal nodes stay within the rails. The rule is never eased.
