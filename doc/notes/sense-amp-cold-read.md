# Sense amplifier in stacked reads at 1.80 V and -40 C

## The fault

The sense amplifiers' latch NMOS (Xlat_np and Xlat_nn, drain-source) went over 1.98 V on stacked reads at VDD = 1.80 V and -40 C. No sign-off corner is cold at 1.80 V, so the terminal-voltage runs never saw it. The cold read testbench (benches/cold_read.sp, two writes and a read of each value on every bit) shows it with the amplifier as it was (development runs of 2026-12-22):

| devices | worst pair in the array and its periphery (V) | lowest x node below vmid (mV) | read errors |
|---|---|---|---|
| tt | 1.991 | 234 | 0 |
| ss, high R and C | 1.998 | 218 | 0 |
| ff, low R and C | 1.974 | 255 | 0 |

The chip read correctly, so the fault was overstress, not function.

## Cause

The word line stays up for about 0.6 ns after sae rises, and in that time the cell pulls its bitline, and through the mux the data line, to within about 0.13 V of vmid. The input NMOS on that line is then cut off, and its drain node (x1 or x2) has nothing that holds it. It is coupled down below vmid and stays there until precharge raises the data line. The latch node on the other side sits at vtop all that time, so the off latch NMOS between them carries vtop - vmid plus the undershoot. The undershoot grows as the temperature falls.

## Attempt 1: a hold gated by the latch

An NMOS of 0.42/0.15 um from each x node to vmid, gated by the inverter of the latch node on its own side (rst for x1, set for x2), so that it turns on only after the decision. At ss it read 0000 as 1111 on the second read, and at tt the top-rail current rose from 148.2 uA to 153.7 uA (development runs of 2026-12-22). After sae fell, the input pair stayed on across the precharged data lines, so the hold on one side pulled the other side's x node and latch node down through the tail node. The losing latch node stopped at 2.30 V, its inverter kept the hold on, and the amplifier stayed in that state through the next read. Not taken.

## Fix

Each hold now has a switch gated by sae in series, between the x node and the hold device, so the path opens as sae falls and before the latch is reset. The hold still turns on only after the decision. Development runs of 2026-12-22 with the held amplifier, against the amplifier before (offset and current before from the CI run of 2026-12-22, the rest from development runs of the same day):

| figure | before | with the holds |
|---|---|---|
| cold_read_array_terminal_v at tt, ss, ff (V) | 1.991, 1.998, 1.974 | 1.950, 1.965, 1.953 |
| worst pair of a sense amplifier at tt, ss, ff (V) | 1.991, 1.998, 1.974 | 1.873, 1.868, 1.877 |
| lowest x node below vmid at tt, ss, ff (mV) | 234, 218, 255 | 41, 42, 41 |
| sense_offset_sigma at tt, 100 samples (mV) | 6.27 | 6.28 |
| read_access, checkerboard at tt and ss (ns) | 4.753, 7.904 | 4.769, 7.897 |
| bitline_differential, checkerboard at tt and ss (mV) | 254.3, 256.5 | 260.7, 262.7 |
| top_rail_current at tt (uA) | 148.2 | 148.7 |

The worst pair of the array was then a PMOS of the decoder's enable delay, whose kick past the rail has since been reduced (Gate outputs kicked past their rail when cold). The whole macro still misses at this temperature and supply on the down crossing's shield PMOS XSP (cold_read_terminal_v, 2.007 V at tt, 1.998 V at ss and 2.019 V at ff), which is the crossing cell's own miss and is not changed here.

## The testbench

The cold read testbench runs without device bypass. With bypass, gmin stepping at tt, 1.80 V, -40 C ended in a false operating point with the bottom-domain pins near mid-supply and vmid at 2.18 V, and the rail check after the run failed. It also caps the time step at 100 ps. Peaks of a few tens of picoseconds still read several millivolts low at that step (Gate outputs kicked past their rail when cold).
