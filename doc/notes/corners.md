# Corner crossings

The sign-off corners hold supply, temperature and the passives together (ss at 1.62 V and -40 C with high resistors and capacitors, ff at 1.80 V and 85 C with low ones). The specification's ranges also allow their crossings, so the shortest testbench of each block was run once at them with `make corners`. The corners are defined in benches/corners.toml, outside signoff/, so that CI does not run them. The runs below used the crossing cells' schematics with estimated wire loads. They were not repeated with the drawn crossing cells, whose extracted wiring already misses the stress limit at the sign-off corners (doc/notes/crossing-layout.md).

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss | ss | 1.62 | -40 | high (the sign-off corner, slow and cold) |
| ff_low_hot | ff | 1.62 | 85 | low |
| ss_rc_low | ss | 1.62 | -40 | low |
| ff_rc_high | ff | 1.80 | 85 | high |
| ss_high_cold | ss | 1.80 | -40 | high |

The last corner is not one of the three crossings the specification names. It was added because the shields of the up crossing come closest to the stress limit there.

## Results

Development run of `make corners` on 2026-12-21 at the commit that first read the rail check's first point under uic. The two smaller cuts for the top-rail current made after it (ls_up output inverter and precharge driver) are not in this run. Figures are from the schematic with estimated wire loads.

| row | ss | ff_low_hot | ss_rc_low | ff_rc_high | ss_high_cold | limit |
|---|---|---|---|---|---|---|
| read_access (ns) | 5.64 | 3.74 | 5.66 | 3.11 | 4.22 | at most 8 |
| bitline_differential (mV) | 260 | 215 | 259 | 235 | 280 | at least 120 |
| flat_access (ns), stretch | 7.02 | 4.30 | 6.99 | 3.53 | 5.09 | at most 4 |
| sense_offset_sigma (mV), 100 samples | 5.43 | 5.93 | 5.43 | 6.04 | 5.84 | at most 10 |
| startup, bit errors, stacked and flat | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| crossing_terminal_v (V) | 1.811 | 1.755 | 1.804 | 1.931 | 1.938 | at most 1.98 |
| crossing_edge_terminal_v (V), worst edge | 1.793 | 1.759 | 1.800 | 1.923 | 1.964 | at most 1.98 |
| crossing_flat_terminal_v (V) | 1.791 | 1.831 | 1.788 | 2.058 | 2.012 | at most 1.98 |
| crossing_mode_change, outputs off their level | 2 | 4 | 2 | 3 | 2 | 0 |
| crossing flips, outputs, wrong starts, edge errors | 0 | 0 | 0 | 0 | 0 | 0 |

Every block keeps working at every crossing. The two crossing rows that miss here miss at the sign-off corners too and stand in signoff/pending: the correction of a latch started wrong in flat mode kicks the ls_up drive past its rail at 1.80 V (2.058 V at ff_rc_high, the design review's F3), and the outputs leave their level while the two detector halves disagree in a mode change (the mode detector notes). No new own row was needed. The flat access stretch row misses at the slow corners as it does in CI.

The ripple, checkerboard, function, stress and current testbenches were not run at these corners. Each takes 5 to 25 minutes of CPU a corner on the whole macro.

## Results with the drawn crossing cells

Development run of `make corners` on 2026-12-21 at the commit of the CI run described in the README (crossing cells from their extracted layouts, resized for their wiring, and the testbenches' starting state held by released conductances). It took about 25 minutes on 8 cores. The make target ends with an error, because signoff sim exits non-zero when a row misses.

| row | ss | ff_low_hot | ss_rc_low | ff_rc_high | ss_high_cold | limit |
|---|---|---|---|---|---|---|
| read_access (ns) | 7.87 | 4.93 | 8.18 | 4.08 | 5.72 | at most 8 |
| bitline_differential (mV) | 260 | 213 | 262 | 233 | 282 | at least 120 |
| flat_access (ns), stretch | 13.00 | 6.88 | 13.13 | 5.53 | 8.99 | at most 4 |
| sense_offset_sigma (mV), 100 samples | 5.43 | 5.93 | 5.43 | 6.04 | 5.84 | at most 10 |
| startup, bit errors, stacked and flat | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| crossing_terminal_v (V) | 1.805 | 1.781 | 1.833 | 1.948 | 1.988 | at most 1.98 |
| crossing_edge_terminal_v (V), worst edge | 1.802 | 1.788 | 1.833 | 1.956 | 1.987 | at most 1.98 |
| crossing_flat_terminal_v (V) | 1.764 | 1.792 | 1.760 | 2.006 | 1.978 | at most 1.98 |
| crossing_mode_change, outputs off their level | 2 | 4 | 2 | 4 | 2 | 0 |
| crossing flips, outputs, wrong starts, edge errors | 0 | 0 | 0 | 0 | 0 | 0 |


Two rows miss here that are met at the sign-off corners, and both stand in signoff/pending as own items:

- read_access is 8.18 ns at ss_rc_low against 7.87 ns at ss. Sense enable comes within 0.03 ns of its time at ss, and the extra 0.26 ns to 0.30 ns lies between sense enable and dout. A rerun of both access runs with the down crossing's nodes saved (development runs of 2026-12-21, read at 100 ns, times from the clock edge to the mid-level of each node) puts most of it in the down crossing, between its latch node and its output NAND:

  | node | ss (ns) | ss_rc_low (ns) |
  |---|---|---|
  | sense enable | 5.105 | 5.132 |
  | hold latch output dout_t1 | 5.420 | 5.446 |
  | drive_pos | 6.394 | 6.399 |
  | latch_pos | 6.564 | 6.615 |
  | shift_neg, the output NAND | 7.076 | 7.330 |
  | dout1 | 7.798 | 8.062 |

  The latch node crosses mid-level only 0.05 ns later, but the NAND takes 0.21 ns longer to follow it: the latch node is moved by its coupling capacitors, which are smallest at low capacitance, and its slower tail sets the NAND's switching. Not mended yet.
- crossing_terminal_v is 1.988 V at ss_high_cold, on the shield PMOS XSP of a down crossing, drain-source, and the transition sweep there reaches 1.979 V with a 10 ns edge, 1.982 V with a 30 ns edge and 1.987 V with a 100 ns edge on the same device. Edges up to 10 ns, three times the cell's maximum input transition, stay under the limit there. The schematic cells with estimated wiring gave 1.938 V and 1.964 V at this corner. Not mended yet.

crossing_flat_terminal_v at ff_rc_high and crossing_mode_change miss here as they do at the sign-off corners, where their rows already stand in signoff/pending. The flat access stretch row misses as in CI.

## Results with the ordered selects

Development run of `make corners` on 2026-12-22 with the cells redrawn for ordered selects and the new mode detector (about 25 minutes on 8 cores). The make target again ends with an error because rows miss.

| row | ss | ff_low_hot | ss_rc_low | ff_rc_high | ss_high_cold | limit |
|---|---|---|---|---|---|---|
| read_access (ns) | 7.89 | 4.93 | 8.16 | 4.08 | 5.73 | at most 8 |
| bitline_differential (mV) | 257 | 214 | 262 | 234 | 279 | at least 120 |
| flat_access (ns), stretch | 13.04 | 6.99 | 13.19 | 5.62 | 9.05 | at most 4 |
| sense_offset_sigma (mV), 100 samples | 5.43 | 5.93 | 5.43 | 6.04 | 5.84 | at most 10 |
| startup and startup_selects, stacked and flat | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |
| crossing_terminal_v (V) | 1.804 | 1.781 | 1.833 | 1.962 | 1.988 | at most 1.98 |
| crossing_edge_terminal_v (V), worst edge | 1.801 | 1.789 | 1.833 | 1.953 | 1.987 | at most 1.98 |
| crossing_edge_bound_terminal_v (V), edges to 10 ns | 1.798 | 1.783 | 1.825 | 1.953 | 1.980 | at most 1.98 |
| crossing_flat_terminal_v (V) | 1.763 | 1.795 | 1.760 | 2.013 | 1.982 | at most 1.98 |
| crossing_mode_change, outputs off their level | 0 | 0 | 0 | 0 | 0 | 0 |
| crossing flips, outputs, wrong starts, edge errors | 0 | 0 | 0 | 0 | 0 | 0 |

The ordered selects hold at every crossing: no output leaves its level through either mode change, and every select of the macro comes up at its level in both modes. read_access at ss_rc_low (8.16 ns) and crossing_terminal_v at ss_high_cold (1.988 V, the down crossing's shield PMOS XSP, drain-source) still miss as before and stay in signoff/pending. At ss_high_cold the transition sweep also reaches 1.9802 V with a 10 ns edge, against 1.9751 V with a 3 ns edge, so the maximum input transition of 3 ns holds there with a factor of a little over two rather than three. The crossing testbench misses at that corner with the fastest edges as well. The same device misses at 1.80 V and -40 C with typical and fast devices as well: the crossing testbench gives 1.996 V with tt devices and 1.991 V with ff devices and low resistors and capacitors there (development runs of 2026-12-22), so no device corner is safe when cold at the highest supply. crossing_flat_terminal_v misses at ff_rc_high and ss_high_cold, as its row does at the sign-off corners.
