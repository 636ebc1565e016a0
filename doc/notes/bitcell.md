# Bit cell read current

## What failed

The first cell used minimum-length devices throughout (access 0.42/0.15, pull-down 0.84/0.15, pull-up 0.42/0.15). Its read current was 97 uA at ss, 1.62 V, -40 C and 145 uA at tt, so a 16-cell bit line with its data line fell by about 4 mV/ps. The sense enable path (detector, gate and a driver for four amplifiers) takes about 100 ps at tt on its own. With a replica word line that tracks the real one, the bit line differential at sense enable came out between 500 and 800 mV, and every 10 ps of skew between the replica and a real word line moved it by about 40 mV.

## Cause

At logic-rule sizes the read current is set almost entirely by the access device, which sits in velocity saturation at L = 0.15 um. The bit line of this array is short, so its slope is steep against gate delays.

## Fix

The access and pull-up devices were lengthened to L = 0.5 um. The read current is now 62 uA at ss and 80 uA at tt, far above the 20 uA floor, and the margins improved rather than shrank.

| figure (schematic) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| read current, uA | 79.7 | 62.3 | 80.5 | 82.2 | 61.7 |
| read static noise margin, mV | 482 | 451 | 454 | 400 | 513 |
| hold static noise margin, mV | 664 | 629 | 634 | 544 | 707 |
| write trip, bit line above vmid, V | 0.65 | 0.57 | 0.64 | 0.67 | 0.54 |

The cost is word-line load. Each access gate is now about 0.21 um2, so a full word line carries roughly three times the gate capacitance of the minimum cell.
