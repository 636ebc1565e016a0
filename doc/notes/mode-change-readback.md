# Wrong words after a return to stacked mode

## Failing case

The stress testbench reads a word in flat mode, holds the clock low while the rails return to stacked (vmid from 0 V to VDD between 950 ns and 1450 ns), and then reads three words. At ss (1.62 V, -40 C) three bits came back wrong, each a 1 where a 0 was stored, and at sf the same reads failed. At tt, ff and fs every word read back.

| read | sampled at | row, col | seen | expected |
|---|---|---|---|---|
| 3, flat read held through the change | 1579 ns | 0, 0 | 1111 | 1001 |
| 4, first stacked read | 1599 ns | 15, 3 | 1110 | 1010 |
| 5 | 1619 ns | 7, 2 | 0011 | 0011 |
| 6, same word as read 3 | 1639 ns | 0, 0 | 1001 | 1001 |

The figures below come from the stress testbench at ss on the macro before any change made for this case (development run on 2026-12-21, every node saved). Levels marked "above vmid" are taken against the mid-rail at the same instant.

## Cause

The down crossings and the sense amplifier's hold latch are not the cause. The up crossings are. While the rails rise and the clock is stopped, every up crossing still selects its flat bypass, which hands its 0 V or VDD level unchanged to the top-domain output inverter of the cell. Once vmid passes about VDD/2, the bypassed VDD of a low input stands below that inverter's threshold, so the cell's top output goes high. Every up crossing then reads 1, whatever its input, until the top half of the mode detector selects the shifter. The top domain takes this as a write of 1111 to row 15, column 3, and runs it.

1. From 1201 ns (vmid 0.81 V) the top outputs of all 12 up crossings rise above vmid. act_t, wr_t, row_t, col_t and din_t stand 0.5 V above vmid at 1221 ns, 0.8 to 1.0 V above it at 1230 ns and at the full 1.6 V by 1248 ns. Every crossing input is at 0 V throughout. The bottom detector half switches at 1238 ns (vmid 0.95 V) and the top half at 1256.3 ns (vmid 1.00 V).
2. act_t releases precharge at 1231 ns, and a full access follows: en_d at 1232.7 ns, wle from 1232.9 ns to 1234.1 ns and word line 15 from 1233.4 ns to 1234.7 ns, with column 3 selected. wr_t and din_t stand only 0.8 to 1.1 V above vmid, so the replica treats the access as a read and the write drivers as a write, both in part.
3. sae rises at 1233.7 ns, before the write drivers have pulled the data lines, and the sense amplifiers read row 15, column 3 as stored (1010). The held word changes from 1001 to 1010 at 1234.3 ns. The write drivers then pull the data lines for din = 1111, and bit 2 of that word flips from 0 to 1 at 1234.6 ns. Bit 0 does not flip, and bits 1 and 3 already held 1. No other cell of the array changed between 940 ns and 1300 ns. sae falls at 1236 ns, when wr_t has climbed far enough to block it.
   The replica bit line was pulled to vmid during the access, and precharge stays off while act_t is high, so rbl rests at vmid and rdet stays high from 1235 ns on. The unpulled data lines decay to 0.22 V to 0.30 V above vmid.
4. When the top detector half switches at 1256.3 ns, the shifters take over and act_t and wr_t fall to 0 within 0.4 ns. Precharge restarts at 1256.7 ns. The fall of wr_t raises wr_b while rdet is still high, so sae fires again from 1256.8 ns to 1257.5 ns, with no access under way. The sense amplifiers resolve the data lines while precharge recharges them from vmid + 0.3 V (bit 2: dl 1.10 V and dlb 0.96 V above vmid at 1257.0 ns). Every bit resolves to 1, because dl recharges slightly ahead of dlb in every slice. In bit 2, set rises at 1257.2 ns and dout_t2 goes from vmid to vtop at 1257.4 ns. The held word goes from 1010 to 1111.
5. ls_dn follows its input within 0.3 ns. Its latch, clamp, restore and mux nodes stay at their rails through the whole change, and dout2 matches dout_t2 at every sample.

Read 3 therefore shows the second spurious sense, and read 4 correctly reads the cell overwritten in step 3. Read 5 overwrites the held bit 2 and read 6 finds row 0 intact, so both pass. The array does not keep its contents through this mode change.

The crossing testbench does not show the fault, because it judges the crossing outputs only after the change, and they are right by then. The damage is done by the top domain acting on the outputs during the 55 ns in which they are wrong.

## Fix

The cause lies in the up crossings and the mode detector, and neither the sense amplifier nor the column periphery can tell a spurious act_t from a real one, because the array does not see the mode. The top domain must not see an access while the bypass levels are judged against a moving mid-rail. Either of these would do:

- The top detector half selects the shifter before vmid reaches about 0.8 V, and the bypass of act and wr is never selected while the halves disagree.
- The up crossing of act holds its top output at vmid whenever the two detector halves disagree or the bypassed level is not a full top-domain level.

The replica also fires sense enable when wr falls while the replica bit line is low (step 4), with no access under way, because sense enable is gated by wr and rdet only. In normal operation precharge restores rbl in the clock's low phase, long before wr can change, so this matters only after a spurious access like the one above.

With the column periphery and controller changes described in the top-rail current note, the same sequence gives 4 wrong bits at ss (stress testbench, development run on 2026-12-21). The spurious write then overwrote bits 0 and 2 of row 15, column 3, and the held word again became 1111, so the count moves with the partial levels of that write.

The mode detector now selects the shifter before vmid reaches VDD/2 at every corner (see the mode detector notes), and the wrong access after the return to stacked is gone at ss. The change to flat then takes an access of its own at ss: while the top half is flat and the bottom half still stacked, every up output is forced high, and when the top half switches, each output mux hands over to a restored node that was held at vmid. A hold-off of every access for a fixed time after the top half switches was proposed and reviewed, and dropped, because the forced-high window outlasts any such delay (design review, G1 to G3). The repair is an order of the two detector halves for each cell's sending and receiving side, with the restore holders released before the output mux moves (last row below).

The case stays in the stress testbench's bit_errors figure, held by the row stress_readback.

## Attempts so far

| attempt | wrong bits after the mode changes | where the access comes from | run |
|---|---|---|---|
| first macro | 3 at ss, 3 at sf | bypassed up outputs read high after the return to stacked, 1201 ns to 1256 ns | stress testbench, development run of 2026-12-21 |
| column periphery and controller changes | 4 at ss | the same | stress testbench, development run of 2026-12-21 |
| mode detector halves switching before vmid reaches VDD/2 | 4 at ss | the change to flat, while the top half is flat and the bottom half still stacked | stress testbench, development run of 2026-12-21 |
| drawn crossing cells | 4 at tt, ss, sf and fs, 6 at ff | the same | CI run of 2026-12-21 |
| drawn cells resized for their wiring | 4 at tt, ff, sf and fs | the same | stress testbench, development runs of 2026-12-21 |
| ordered selects for each side of every crossing | 0 at every corner | none | stress testbench, development runs of 2026-12-22 |

The first five did not change the cause, which is the order of the detector halves against each cell's sending and receiving side. The last row is the repair: each crossing now takes an early select for its sending side, and a release and a mux select for its receiving side, both from the late stage of the receiving half, so that a bypass path is never selected while it carries a held level (mode detector notes, Ordered selects for each side). The crossing testbench showed the same fault as 2 to 4 outputs off their level during a mode change, and its row crossing_mode_change is met at every corner with the repair.
