# Replica timing

The replica column sets the bit line differential at sense enable, so each failure below is told by that figure, measured on the column-group testbench (one bit slice, the replica, kit-cell drivers in the top domain, schematic).

## Replica word line taken straight from wle

With the replica cells on wle, the replica started discharging while the real word line was still being driven through the row decoder's NAND2 and inverter, about 0.27 ns later at tt. Sense enable then came 47 ps after the real word line reached half swing, and the differential was 113 mV at tt, under the specification's limit of 120 mV. The figure also depended on a driver inside another block, so the replica word line now passes through a copy of the word-line driver (NAND2 of 0.65/1.0 um, inverter of 1.3/2.0 um, HVT PMOS as in the kit cells).

## Cells with both sides on the replica bit line

To make the discharge independent of what the cells hold, both access devices of each discharging cell were first tied to rbl. At ss the cells came out of the operating point balanced, with both nodes equal, and the symmetric connection kept them there. rbl never fell and sense enable came 5.7 ns late. The cells were then given their blb side on vtop, and rbl was pulled to vmid during every write and after every sense enable, which wrote 0 into them. A read issued while all four still held 1 was ended by the write timer, which ran on every cycle for that reason.

Each discharging cell is now a bit cell whose rbl-side node is tied low, its pull-down gate on vtop, so it reads 0 from power-up on and needs neither the refresh nor the timer on reads.

## Fully matched replica word line

With the full gate load of a word line on the replica word line, the replica tracked the real word line closely, but the detector and the sae driver, about 125 ps at tt, came on top of the replica's own delay. The differential was 520 mV at tt and ss. The replica word line now carries the gate load of six cells (its own four and two more) and a full word line of wire, so it rises about 40 ps before a real word line at tt and 70 ps before it at ss. That head start takes up part of the sense enable delay and grows with it at the slow corner.

## Write timer past the rails

The write timer was first a chain of long-channel inverters (L = 0.5 um). The channel charge of each stage coupled its input edge onto its lightly loaded output before the stage switched, and at ff the nodes of the chain went up to 0.3 V past vtop or below vmid (2.10 V across one device, against the 1.98 V rule). The chain is now minimum-length inverters into MOS capacitors of 1.5/1 um on each node, which keeps every device of the replica under 1.96 V at tt and ff on the column-group testbench.

The replica bit line itself went 0.2 V below vmid when rwl fell after a refresh, because four access gates couple the word-line edge onto it. The refresh pull-down now follows rwl instead of wle, so it still holds rbl while rwl falls.

## Current from vtop

The replica took 13.4 uA of the top-rail current at tt, and much of it did nothing for the access. The write timer ran on reads, the replica word line and rbl swung on writes, where sense enable is blocked, and the refresh pulled rbl fully to vmid on writes as well. The following changes remove that work:

| change | reason |
|---|---|
| discharging cells tied low | no refresh and no timer needed on reads |
| replica word-line NAND2 takes wr_b where the real one takes the high predecode line | rwl and rbl stay still on writes |
| refresh reduced to a hold of rbl from sae until rwl has fallen | keeps rbl from being kicked 0.2 V below vmid as rwl falls |
| write timer starts from a NAND of en_d and wr | the chain stays still on reads |
| rbl precharge 0.42 um, as in the precharge cell | lighter pch_b |
| sae driver 5.6/2.8 um from 8/4 um | the sense amplifiers now load sae with 5.8 um of gate each instead of 9.5 um |

The hold follows rwl, with sae above rwl in its stack, so that its stack node rests at vmid only while rwl is high and never floats there while a gate falls.

## Word-line copy stack node below vmid

With wr_b as the static input of the word-line NAND2 copy, its stack node floated at vmid on every write, and the fall of wr_b coupled it below vmid. The upper NMOS saw 1.950 V drain-source at ff on the stress testbench, against 1.824 V before the change. A MOS capacitor of 1/1 um from the node to vtop, as on the other NAND stacks of the replica, brings it back to 1.823 V. On reads the node is held at vmid by the lower NMOS, so the capacitor does not slow the copy.

On the same runs the stack node of the done latch moved closer to the limit: its NMOS on en_d reaches 1.967 V drain-source at ff at the end of a write, against 1.933 V before the changes. The limit holds, with 13 mV to spare.

| device at ff, worst terminal pair (V) | before | after |
|---|---|---|
| word-line NAND2 copy, upper NMOS | 1.824 | 1.823 |
| done latch, NMOS on en_d | 1.933 | 1.967 |
| bit-line equalizer | 1.955 | 1.950 |
| column mux NMOS | 1.948 | 1.939 |

These are from the stress testbench at ff (development runs on 2026-12-21, before and after the changes in this note).

## Result

The figures below are from the column-group testbench with the replica before the changes in the section above.

| figure (schematic, column-group testbench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| bit line differential at sae, read of 0 (mV) | 300 | 254 | 281 | 238 | 284 |
| bit line differential at sae, read of 1 (mV) | 289 | 248 | 270 | 232 | 274 |
| real word line at half swing to sae (ps) | 224 | 321 | 200 | 249 | 249 |
| write pulse, wle (ns) | 1.11 | 1.66 | 0.93 | 1.31 | 1.19 |
| cell flip to end of word line, write of 1 (ps) | 727 | 1055 | 579 | 770 | 776 |

The figures assume that the row decoder drives each word line at least as fast as the copy inside the replica. A faster driver raises the differential, and a slower one lowers it.
