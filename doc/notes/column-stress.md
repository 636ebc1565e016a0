# Terminal voltage in the column blocks

The column-group testbench was run with every node saved and the stress script applied to the raw file (`python3 -m stacksram.stress colgroup.raw`), at tt and ff, stacked at 1.80 V. The first run found several devices of the column blocks over the 1.98 V rule. All of them were overshoots of a switching edge, none were steady levels.

| device | first peak at ff (V) | cause | fix |
|---|---|---|---|
| sense_amp latch NMOS and buffers | 2.155 | at reset the rising losing side coupled the winning latch node 0.35 V above vtop through the wide latch NMOS | PMOS equalizer between outp and outn on sae, reset PMOS 0.84 um |
| replica write timer | 2.099 | long-channel inverters coupled each input edge onto the next node | minimum-length inverters into MOS capacitors |
| replica detector | 2.001 | rbl went 0.2 V below vmid when rwl fell after a refresh | refresh pull-down follows rwl |
| NAND stacks of the replica and the write driver | 2.017 | the bottom gate falling while the top device is off couples the stack node below vmid (PMOS stacks above vtop) | 1/1 um MOS capacitor from the stack node to the opposite rail |

After the fixes the worst device of the column blocks is at 1.969 V at tt and 1.959 V at ff (table below). The testbench's own kit-cell drivers still exceed the rule at their internal stack nodes, and those are not part of the macro.
