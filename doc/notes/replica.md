# Replica timing

The replica column sets the bit line differential at sense enable, so each failure below is told by that figure, measured on the column-group testbench (one bit slice, the replica, kit-cell drivers in the top domain, schematic).

## Replica word line taken straight from wle

With the replica cells on wle, the replica started discharging while the real word line was still being driven through the row decoder's NAND2 and inverter, about 0.27 ns later at tt. Sense enable then came 47 ps after the real word line reached half swing, and the differential was 113 mV at tt, under the specification's limit of 120 mV. The figure also depended on a driver inside another block, so the replica word line now passes through a copy of the word-line driver (NAND2 of 0.65/1.0 um, inverter of 1.3/2.0 um, HVT PMOS as in the kit cells).

## Cells with both sides on the replica bit line

To make the discharge independent of what the cells hold, both access devices of each discharging cell were first tied to rbl. At ss the cells came out of the operating point balanced, with both nodes equal, and the symmetric connection kept them there. rbl never fell and sense enable came 5.7 ns late. Each discharging cell now has its blb side on vtop, as a real read has, and rbl is pulled to vmid during every write and after every sense enable, which writes 0 into the cells on the rbl side. If all four power up holding 1, the first read is still ended by the write timer, which also triggers that refresh (sense enable at 1.4 ns after act at tt and 2.1 ns at ss in that case, with the right data).

## Fully matched replica word line

With the full gate load of a word line on the replica word line, the replica tracked the real word line closely but the detector and the sae driver, about 125 ps at tt, came on top of the replica's own delay. The differential was 520 mV at tt and ss. The replica word line now carries the gate load of eight cells (its own four and four more) and a full word line of wire, so it leads a real word line by about 30 ps at tt and 57 ps at ss. The lead takes up part of the sense enable delay and grows with it at the slow corner.

## Result

| figure (schematic, column-group testbench) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| bit line differential at sae, read of 0 (mV) | 325 | 291 | 301 | 284 | 299 |
| bit line differential at sae, read of 1 (mV) | 315 | 284 | 291 | 276 | 289 |
| real word line at half swing to sae (ps) | 236 | 345 | 210 | 274 | 259 |

The figures assume that the row decoder drives each word line at least as fast as the copy inside the replica. A faster driver raises the differential, and a slower one lowers it.
