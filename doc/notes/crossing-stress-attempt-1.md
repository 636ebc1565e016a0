# Crossing stress, attempt 1

## Circuit

The first crossing cell follows the up shifter of "A Low-Power Microcontroller in a 40-nm CMOS Using Charge Recycling" (IEEE Journal of Solid-State Circuits), section II.C, made fully static.

In ls_up, two bottom inverters of five times the unit size drive a pair of shield NMOS (2.1/0.15 um) whose gates sit at vdd and whose isolated p-wells are tied to their sources. An LVT clamp PMOS (1/0.35 um) with its gate at vmid and its hot n-well tied to the latch node joins each shield drain to one node of an LVT PMOS latch on vmid..vtop (0.42/0.35 um). An LVT pull-down PMOS (1/0.35 um) gated from each shield drain finishes the fall of its latch node to vmid, and cross-coupled NMOS keepers (0.42/0.3 um) hold the low node there. ls_dn is the mirror image, with shield PMOS of 4.2/0.15 um, LVT clamp NMOS, standard pull-up NMOS of 0.42/0.3 um and an NMOS latch on vss..vdd. The bypass, the output mux and the mode detector have the same structure as in the final cells, and each latch drives the mux through a plain inverter.

In both cells the drain of an idle shield rests a whole domain away from its source, at vtop in ls_up and at 0 V in ls_dn. When the source then switches, the shield can only conduct once its source has moved by a threshold, so it carries VDD plus a threshold, and more while its drain lags the fast source edge. This is finding R1 of the design review.

## Measurement

You run the crossing testbench with `signoff sim CONFIG crossing --corner CORNER`. Its post step, `python3 -m stacksram.stress crossing.raw`, reads every MOS of the cells, the mode detector and the kit cells around them, and prints the worst voltage between any two of gate, drain, source and body over the whole run. The rails ramp linearly over 0.5 us in each mode change, and vmid comes through 100 ohm with 20 mV peak-to-peak ripple at 5 MHz. The kit cells are simulated from their extracted layouts.

| time (ns) | event |
|---|---|
| 5, 15, 25 | up input rises, falls, rises (stacked) |
| 7, 17 | down input rises, falls (stacked) |
| 40 to 540 | change to flat, inputs held |
| 600, 610, 620 | up input falls, rises, falls (flat) |
| 602, 612, 622 | down input rises, falls, rises (flat) |
| 640 to 1140 | change to stacked, inputs held |
| 1200, 1210 | up input rises, falls (stacked) |
| 1202, 1212 | down input falls, rises (stacked) |

## Results

The peak is over the specification's limit of 1.98 V at every corner, by 0.38 V to 0.56 V. Attempt 1 does not meet the terminal-voltage rule.

| corner | peak (V) | device | pair | moment |
|---|---|---|---|---|
| tt | 2.544 | xdn.xsp, shield PMOS of ls_dn | drain-source | down input rising, stacked, 1212.24 ns |
| ss | 2.511 | xdn.xsn, shield PMOS of ls_dn | drain-source | down input falling, stacked, 17.38 ns |
| ff | 2.358 | xdn.xsp, shield PMOS of ls_dn | drain-source | down input rising, stacked, 7.21 ns |

The up cell is over the limit as well. Its worst devices are the shield NMOS xup.xsp (2.328 V drain-source at tt, up input falling at 1210.26 ns) and the clamp and pull-down of the same side (2.012 V at ss and 2.227 V at ff, up input falling at 15.5 ns and 15.3 ns).

Every excess falls on a stacked input edge. The mode changes and flat mode stay below the limit.

| corner | stacked edges (V) | change to flat (V) | flat edges (V) | change to stacked (V) | stacked edges after the return (V) |
|---|---|---|---|---|---|
| tt | 2.542 | 1.836 | 1.890 | 1.872 | 2.544 |
| ss | 2.511 | 1.669 | 1.773 | 1.799 | 2.503 |
| ff | 2.358 | 1.822 | 1.875 | 1.850 | 2.340 |

The cell otherwise works. Both latches flip on every stacked edge, the outputs are right after both mode changes, and the worst stacked delay is 0.84 ns (up input rising at ss).
