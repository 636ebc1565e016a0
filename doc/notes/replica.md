# Replica timing

The replica column sets the bit line differential at sense enable, so each failure below is told by that figure, measured on the column-group testbench (one bit slice, the replica, kit-cell drivers in the top domain, schematic).

## Replica word line taken straight from wle

With the replica cells on wle, the replica started discharging while the real word line was still being driven through the row decoder's NAND2 and inverter, about 0.27 ns later at tt. Sense enable then came 47 ps after the real word line reached half swing, and the differential was 113 mV at tt, under the specification's limit of 120 mV. The figure also depended on a driver inside another block, so the replica word line now passes through a copy of the word-line driver (NAND2 of 0.65/1.0 um, inverter of 1.3/2.0 um, HVT PMOS as in the kit cells).

## Cells with both sides on the replica bit line

To make the discharge independent of what the cells hold, both access devices of each discharging cell were first tied to rbl. At ss the cells came out of the operating point balanced, with both nodes equal, and the symmetric connection kept them there. rbl never fell and sense enable came 5.7 ns late. Each discharging cell now has its blb side on vtop, as a real read has, and rbl is pulled to vmid during every write and after every sense enable, which writes 0 into the cells on the rbl side. If all four power up holding 1, the first read is still ended by the write timer, which also triggers that refresh (sense enable at 1.4 ns after act at tt and 2.1 ns at ss in that case, with the right data).

## Fully matched replica word line

With the full gate load of a word line on the replica word line, the replica tracked the real word line closely, but the detector and the sae driver, about 125 ps at tt, came on top of the replica's own delay. The differential was 520 mV at tt and ss. The replica word line now carries the gate load of six cells (its own four and two more) and a full word line of wire, so it rises about 40 ps before a real word line at tt and 70 ps before it at ss. That head start takes up part of the sense enable delay and grows with it at the slow corner.

## Write timer past the rails

The write timer was first a chain of long-channel inverters (L = 0.5 um). The channel charge of each stage coupled its input edge onto its lightly loaded output before the stage switched, and at ff the nodes of the chain went up to 0.3 V past vtop or below vmid (2.10 V across one device, against the 1.98 V rule). The chain is now minimum-length inverters into MOS capacitors of 1.5/1 um on each node, which keeps every device of the replica under 1.96 V at tt and ff on the column-group testbench.

The replica bit line itself went 0.2 V below vmid when rwl fell after a refresh, because four access gates couple the word-line edge onto it. The refresh pull-down now follows rwl instead of wle, so it still holds rbl while rwl falls.

## Result

| figure (schematic, column-group testbench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| bit line differential at sae, read of 0 (mV) | 300 | 254 | 281 | 238 | 284 |
| bit line differential at sae, read of 1 (mV) | 289 | 248 | 270 | 232 | 274 |
| real word line at half swing to sae (ps) | 224 | 321 | 200 | 249 | 249 |
| write pulse, wle (ns) | 1.11 | 1.66 | 0.93 | 1.31 | 1.19 |
| cell flip to end of word line, write of 1 (ps) | 727 | 1055 | 579 | 770 | 776 |

The figures assume that the row decoder drives each word line at least as fast as the copy inside the replica. A faster driver raises the differential, and a slower one lowers it.
