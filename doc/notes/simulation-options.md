# Transient options of the macro testbenches

## Run time of the whole macro

The first function run at tt, with a 20 ps transient step and `.option klu`, took 21.8 minutes of CPU for 680 ns, and about 4.3 minutes of that went into reading the netlist before the operating point. The kit's MOS subcircuits carry their 48 binned model cards inside the subcircuit, so every one of the macro's 3182 transistors gets its own copies, and ngspice's model search grows with the square of the device count (1.7 s to read 250 lone nfet_01v8 instances, 17 s for 1,000). A read of the macro also takes 3.2 GB, which limits `signoff run` to six parallel runs on a 24 GB machine.

The transient step given to `tran` also caps the time step, so the 20 ps step forced about 19 time points per nanosecond through the quiet parts of each cycle.

## Fix

The macro testbenches give `tran` a 1 ns step, which leaves the step to the truncation-error control, and add `.option bypass=1`. The three variants below were run side by side on the access bench at tt, from the same netlist, and differ by at most 9 ps in access time.

| variant | wall time (min), 5 min of it reading | access_ns | enable_margin_ns | clock_to_act_ns |
|---|---|---|---|---|
| 200 ps step, klu | 8.5 | 4.150 | 0.753 | 0.405 |
| 200 ps step, klu, bypass | 7.6 | 4.158 | 0.754 | 0.405 |
| 1 ns step, klu, bypass | 6.9 | 4.159 | 0.753 | 0.405 |

The netlist reading time cannot be cut from the testbench side, so it stays in every run of the macro.

## Bypass and the current testbench

Device bypass skips the evaluation of the large decoupling MOS, whose voltage moves little, and loses its charge: the current testbench read 155.0 uA at tt with bypass and 158.4 uA without, while every other block's share moved by less than 0.01 uA. The current testbench therefore runs without bypass, at about 24 minutes of CPU instead of 10. The timing testbenches keep it, since their figures moved by at most 9 ps.

## Bypass and the stress testbench

The stress testbench runs with bypass. It was compared once with a copy of the same deck without bypass, both at tt on the macro with the crossing cells of stress attempt 2 (development runs of 2026-12-21). The worst device and its moment were the same in both, a low-predecoder NAND3 NMOS at 41.8 ns, and the peak was 2.1415 V with bypass against 2.1443 V without. Every word read back in both runs. Bypass therefore reads the peak about 3 mV low, which matters only for a figure within 3 mV of the 1.98 V limit, and the testbench keeps it.
