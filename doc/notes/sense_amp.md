# Sense amplifier offset and speed

The amplifier is a clocked latch with an NMOS input pair on dl and dlb, a cross-coupled latch on outp and outn, and a hold latch that keeps dout while sae is low. Offsets below come from the offset testbench (trim-style search over plus and minus 60 mV, schematic mismatch), speeds from the column-group testbench.

## Offset moved by the hold latch

The first hold latch was a NAND pair driven straight from outp and outn, with the output inverter on one side only. It started each search step balanced, and its gates coupled back into the latch nodes while they regenerated. Without mismatch the decision point sat at +5.4 mV. Balancing the load with a dummy inverter moved it to -10.6 mV, which showed that the hold latch, not the input, was deciding near balance. The latch nodes now drive equal inverters, and only those drive the hold latch. The offset without mismatch is 0.6 mV.

## Latch NMOS dominating the offset

With the input pair at 2/0.5 um and the latch at 1/0.3 um, sigma was 22 mV at tt. A gate shift of 10 mV applied to each device in turn gave the input-referred gain of its mismatch: 0.93 for the input pair, 1.2 for the latch NMOS and under 0.1 for the latch PMOS. With sae driven to the full supply the input pair runs at about 1 V of overdrive, so the integration before the latch NMOS turn on gives almost no gain, and their threshold mismatch reaches the input in full. Starving the tail raised that gain only a little and made the amplifier several times slower. The fix is area where the gain is high: the input pair is 4/0.5 um (2 um2) and the latch NMOS 8/0.4 um (3.2 um2), while the latch PMOS stays at 2/0.5 um.

| corner | samples | offset sigma (mV) |
|---|---|---|
| tt | 100 | 5.9 |

## Slow output path

The hold latch was next a NOR pair behind the buffers, and at ss dout took 600 ps from sae for a read of 0, against 0.4 ns in the access budget. The slow edge was the rise of the latch node through the NOR's series PMOS. The hold latch is now a pair of cross-coupled inverters set and reset by single NMOS pull-downs, one per side, which are twice the width of the keeper PMOS they overpower. With the larger tail, sae to dout is 348 ps (read of 0) and 390 ps (read of 1) at ss.

## Current from vtop

The four amplifiers took 15.1 uA of the top-rail current at tt, about 150 fC each per read, and two thirds of it went through the reset devices. Most of that charge sits on the gates of the latch NMOS, which hang on outp and outn, and on x1 and x2, which the input pair pulls to vmid on every read. A single amplifier was run on its own at tt and ss, with a 200 mV input through the column mux and 20 kohm, sae from a kit buffer and no mismatch, and the charge from vtop over one read was compared for each change:

| amplifier | charge per read at tt (fC) | sae to dout at ss (ps) |
|---|---|---|
| latch NMOS 8/0.4 um, x1 and x2 reset, tail 6 um | 190 | 415 to 470 |
| latch NMOS 4/0.4 um | 152 | 365 to 420 |
| latch NMOS 4/0.4 um, no reset of x1 and x2 | 143 | 355 to 410 |
| as above, tail 4 um, reset PMOS 0.42 um | 140 | 370 to 430 |

The last row is the amplifier now used. Without their own reset devices, x1 and x2 return through the latch NMOS to a threshold below vtop, so their swing from vtop is shorter. The smaller latch NMOS raise the offset, and the smaller tail and reset devices take 3.7 um of gate off sae in each amplifier, which lets the sae driver shrink too.

The offset testbench gives a sigma of 6.27 mV for this amplifier at tt over 100 samples (development run on 2026-12-21), against 5.55 mV before and the architecture's budget of 7 mV.
