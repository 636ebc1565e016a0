# Crossing stress, attempt 4

## Circuit

Attempt 4 keeps the cell of attempt 3 and changes two things in ls_up, with a new mode detector beside it.

Each ls_up shield drain is coupled to its own drive node by the smallest kit MIM capacitor (2 by 2 um, about 10 fF). In attempt 3 the drain reached the falling latch node only through the clamp, and in a fast drive edge it lagged that node by about 0.1 V. The shield already rests at vtop minus vdd when off, which is VDD + 40 mV when vmid stands 10 mV high and vtop - vmid is VDD + 30 mV, so the lag took it over the limit. With the capacitor the drain follows the drive, and the shield leaves the list of worst devices.

The pull-downs from the shield nodes (XDN, XDP) shrink from 1 um to 0.42 um, because their gates load the shield drain and their channels take top-rail charge on every edge. This slows the correction of a latch started wrong while stacked.

| device | attempt 3 | attempt 4 |
|---|---|---|
| shield drain to drive capacitor | none | 2 x 2 um MIM |
| ls_up pull-down from the shield node | pfet_01v8 1/0.15 um | pfet_01v8 0.42/0.15 um |

## Results

Figures are from the schematic with estimated wire loads and no mismatch.

The case of the design review (kit buffer edge of 0.2 ns into each cell, stacked, vmid 10 mV high, vtop - vmid at VDD + 30 mV, 1.80 V, -40 C) was rerun on a scratch copy of the review's testbench in development runs on 2026-12-21.

| corner | attempt 3 (V) | attempt 4 (V) | worst device in attempt 4 |
|---|---|---|---|
| ss, 1.80 V, -40 C | 2.018, ls_up shield d-s | 1.928 | input stage, feedback NMOS g-s (sense node kicked above vdd) |
| tt, 1.80 V, 25 C, nominal rails | 1.951, ls_up shield d-s | 1.929 | the same |

The crossing testbench now applies the worst rail difference itself in both modes. Development runs of `signoff sim` on 2026-12-21:

| corner | crossing peak after 12 ns (V) | worst device | up correction, stacked (ns) | down correction, stacked (ns) | peak in the stacked correction (V) |
|---|---|---|---|---|---|
| tt | 1.932 | ls_dn clamp, d-s, stacked down edge | 5.22 | 2.29 | 3.195 |
| ss | 1.811 | kit inverter loading ls_up | 10.36 | 3.48 | 3.004 |

| corner | up rise (ns) | up fall (ns) | down rise (ns) | down fall (ns) | flat up fall (ns) |
|---|---|---|---|---|---|
| tt | 0.41 | 0.49 | 0.35 | 0.44 | 1.18 |
| ss | 0.60 | 0.81 | 0.51 | 0.72 | |

The top-rail charge per ls_up edge on the review's testbench (which loads the output with a kit inverter and 15 fF to vmid) rose from 74 fC to 78.5 fC at tt. On the charge testbench of attempt 3 this corresponds to about 74 fC against 70.5 fC, slightly above the aim of 70 fC.

## Mismatch

The mismatch testbench starts both latches wrong while stacked, gives one edge each way in each cell, changes to flat in 200 ns and gives one flat edge each way, 280 ns in all. Ten fixed-seed samples at ss took about 4 s of CPU each (`signoff sim` with `--samples 10`, development run on 2026-12-21).

| figure | least | greatest | sigma |
|---|---|---|---|
| peak terminal pair after 12 ns (V) | 1.761 | 1.927 | 0.052 |
| up correction, stacked (ns) | 8.90 | 12.59 | 1.12 |
| down correction, stacked (ns) | 3.24 | 3.50 | 0.07 |
| latch and output samples missed | 0 | 0 | |

One sample of ten corrects the up latch in 12.59 ns, past the bound of 12 ns, so that row is missed.

## Still over the limit or open

| case | best figure | device, pair | moment | testbench |
|---|---|---|---|---|
| correction of a latch started wrong while stacked | 3.195 V at tt | ls_up clamp XCP, d-s | 0.03 ns | crossing, recovery_terminal_v |
| correction of a latch started wrong while flat, 1.80 V | 2.032 V (ss, -40 C), 2.054 V (ff, 85 C) in attempt 3, not rerun | ls_up drive inverter XI2, d-g | on release | review testbench |
| runt input pulse of 220 ps | 1.989 V at tt in attempt 3, not rerun | ls_up latch PMOS XLP, g-s | during the partial drive pulse | review testbench |
| input stage sense node kicked above its rail | 1.958 V (ls_dn, ss, 1.80 V, -40 C) | feedback NMOS XQ3N, g-s | falling input | review testbench |

A latch can start wrong while stacked only if the rails come up stacked with no input edge, or if a mode change disturbs it. When the rails ramp from zero the coupling capacitors lift each latch node with its drive, so the latch should come up in the state of its input, but no crossing testbench ramps the rails from zero yet, so this is not shown. A mode change can still disturb a latch while the two detector halves disagree (see the mode detector notes).
