# StackSRAM

StackSRAM is a 16 by 16 six-transistor SRAM macro in SKY130 for a microcontroller whose battery feeds a 2:1 switched-capacitor regulator. The array and all of its periphery sit in a voltage-stacked top domain, between the mid-rail (vmid, at VDD) and the top rail (vtop, at 2 VDD), while the controller and the pins run from 0 V to VDD. Every signal that crosses between the domains passes through one crossing cell, a fully static thin-oxide level shifter with a transmission-gate bypass for flat mode, where vmid is 0 V and vtop is VDD. Only thin-oxide 1.8 V devices are used, and the top domain's NMOS sit in deep n-well with their bodies on vmid.

The macro is delivered as hand-written ngspice subcircuits (cells/ and levels/), a SystemVerilog controller (rtl/) that ngspice runs through d_cosim and Icarus, plain ngspice testbenches (benches/), and Python measurement code (stacksram/). The crossing cells are also drawn (layout/), and the macro is simulated with their extracted layouts.

## Block diagram

```
 pins, 0..VDD                     bottom domain | top domain, vmid..vtop
 clk ce we row col din --> ctrl --> ls_up x12 ----> row_decoder --> 16 wordlines
        (d_cosim registers,                         precharge, col_mux, write_driver
         project act gate)                          (4 bits x 4 columns x 16 rows)
                                                    replica --> sense_amp x4
 dout <-- kit pin buffers <------------ ls_dn x4 <----------------------+
          mode_detect (senses vmid and vdd) --> stk, stk_b, stk_t, stk_tb --> every crossing
```

| pin | direction | domain | function |
|---|---|---|---|
| clk | in | bottom | bench clock, 50 MHz, inputs sampled at the rising edge |
| ce | in | bottom | access enable |
| we | in | bottom | write when high, read when low |
| row[3:0] | in | bottom | row address |
| col[1:0] | in | bottom | column select within each bit slice |
| din[3:0] | in | bottom | write data |
| dout[3:0] | out | bottom | read data, held until the next read |
| vss, vdd | supply | bottom | 0 V and VDD (1.62 V to 1.80 V) |
| vmid, vtop | supply | top | VDD and 2 VDD stacked, 0 V and VDD flat |

A cycle works as follows. The controller registers row, col and wr at the rising clock edge, and din on writes and idle cycles only, so that a read leaves the data crossings still. The act gate, a project cell in the bottom domain, latches ce while the clock is low and raises act on the same edge. Precharge is released as act arrives in the top domain, and the wordline, write-driver and replica enables follow after an enable delay that outlasts the slowest static crossing. A read ends its wordline pulse when the replica bitline fires the sense amplifiers, and a write after a fixed top-domain delay. act falls with the clock, or after the act gate's own delay (4.7 ns at ff to 10 ns at ss, the act gate alone in development runs of 2026-12-21) if the clock stops high, and precharge returns.

## Results

The crossing cells ls_up and ls_dn are simulated from their extracted layouts (capacitance only), and every other block from its schematic, with junction areas and estimated wire loads. "CI run" is the clean-clone run of `.ci/run` (`make check`, which runs `signoff run` on signoff/crossing.toml and signoff/stacksram.toml) on this machine on 2026-12-21, whose report is build/signoff/stacksram/report.json and whose table is build/signoff/stacksram/spec/table.md. That run had the drawn crossing cells before their resize for the drawn wiring. The resized cells are described after the table.

| row | limit | tt | ss | ff | sf | fs | status | run |
|---|---|---|---|---|---|---|---|---|
| function_typical, bit errors of 16 words written then read | 0 | 0 | | | | | met | CI run |
| function, the same at every corner | 0 | 0 | 0 | 0 | 0 | 0 | met | CI run |
| read_access, clock to dout, stacked (ns) | at most 8 | 4.99 | 8.14 | 4.31 | 7.96 | 4.96 | missed at ss, pending | CI run |
| bitline_differential at sense enable (mV) | at least 120 | 256 | 256 | 233 | 280 | 218 | met | CI run |
| flat_access, clock to dout, flat (ns), stretch | at most 4 | 7.09 | 13.61 | no value | 13.16 | 6.88 | missed | CI run |
| ripple_access, change with 100 mV ripple (%) | at most 15 | | 8.5 | | | | met | CI run |
| checkerboard, bit errors, stacked and flat | 0 | 0, 0 | 0, 0 | 0, 24 | 0, 0 | 0, 0 | missed at ff flat, pending | CI run |
| sense_offset_sigma, 100 samples (mV) | at most 10 | 6.27 | | | | | met | CI run |
| terminal_voltage, worst terminal pair (V) | at most 1.98 | 1.988 | 1.876 | 1.986 | 1.956 | 1.982 | missed, pending | CI run |
| stress_readback, bit errors after the mode changes | 0 | 4 | 4 | 6 | 4 | 4 | missed, pending | CI run |
| startup, bit errors, stacked and flat | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | CI run |
| top_rail_current (uA) | at most 120 | 152.2 | | | | | missed, pending | CI run |
| model_agreement, read_failure | | | | | | | not built, pending | none |
| logic_bench, logic_reset, flow rows | | | | | | | not built, pending | none |

The flat read at ff has no value because its data comes too late: with the drawn crossing cells, the column selects settle 0.31 ns after the wordline enable in flat mode at ff, and the same fault gives the 24 wrong bits of the flat checkerboard there. The access testbench also prints the clock-to-act time, 0.21 ns at tt and 0.33 ns at ss against the 1.0 ns budget, and the margin from the last static crossing to the wordline enable, 0.62 ns at tt and 0.46 ns at ff stacked.

Before the crossing cells were drawn, their schematics with estimated wire loads gave 5.65 ns of read access at ss and 119.8 uA of top-rail current at tt (development runs of 2026-12-21). The drawn cells carry 10 to 34 times the wiring that was estimated on their key nets. They were then resized for that wiring (doc/notes/crossing-layout.md). With the resized cells, development runs of 2026-12-21 gave these figures for the rows that the resize moves:

| row | limit | resized cells | corner |
|---|---|---|---|
| read_access (ns) | at most 8 | 7.89, 7.23 | ss, sf |
| checkerboard, flat, bit errors | 0 | 0 | ff |
| terminal_voltage (V) | at most 1.98 | 1.978, 1.961, 2.005, 1.946 | tt, ff, sf, fs |
| stress_readback, bit errors | 0 | 4 at each | tt, ff, sf, fs |
| top_rail_current (uA) | at most 120 | 148.1 | tt |

## The crossing pair

![Drawn crossing pair, ls_up left and ls_dn right](doc/images/crossing_layout.png)

layout/crossing.py draws one up and one down crossing cell device by device with klayout.db (`make layout` writes build/gds/). Each cell has two rows of devices facing a routing channel, with the deep n-wells, isolated p-wells and own n-wells that the schematic's bodies need. The picture is made by `make picture` (layout/picture.py). signoff/crossing.toml checks the drawn pair on its own:

| check | ls_up | ls_dn | run |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | clean | development run of 2026-12-21 |
| LVS | 54 devices, 10 ports match | 55 devices, 10 ports match | development run of 2026-12-21 |
| area (um2) | 1994 | 2688 | development run of 2026-12-21 |
| extracted wiring (fF) | 247 | 253 | development run of 2026-12-21 |
| shield well tied to vss (planted fault) | caught by LVS | | CI run, cells before the resize |

Its row, crossing_terminal_v, runs the crossing testbench on the extracted pair with ideal mode selects, and gives 1.967 V at tt, 1.804 V at ss, 1.971 V at ff, 1.812 V at sf and 1.961 V at fs against 1.98 V (development runs of 2026-12-21). The own rows of the crossing testbenches in signoff/stacksram.toml run the same cells with the mode detector (development runs of 2026-12-21):

| own row | limit | worst | where | status |
|---|---|---|---|---|
| crossing_terminal_v (V) | at most 1.98 | 1.971 | ff | met |
| crossing_flips, crossing_output_errors, crossing_wrong_start | 0 | 0 | every corner | met |
| crossing_mode_change, outputs off their level | 0 | 4 | tt, ff, fs | missed, pending |
| crossing_flat_terminal_v (V) | at most 1.98 | 2.025 | fs | missed, pending |
| crossing_flat_wrong_start | 0 | 0 | every corner | met |
| crossing_edge_terminal_v, 1 ps to 100 ns input edges (V) | at most 1.98 | 1.982 | tt, 100 ns | missed, pending |
| crossing_edge_errors | 0 | 0 | every corner and edge | met |
| crossing_mismatch_terminal_v, 10 samples at ss (V) | at most 1.98 | 1.795 | ss | met |
| crossing_mismatch_flips, crossing_mismatch_outputs, crossing_mismatch_wrong_start | 0 | 0 | ss, every sample | met |

## Getting started

The macro needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item listed in signoff/pending, which CI prints.

Run one write and read pass of the whole macro at the typical corner, printing every word read back:

```
make demo
```

Run the tests of the Python code, then draw the crossing pair and run the whole sign-off on every configuration in signoff/:

```
make check
```

## Run cost

The cost of the whole macro is set by two things. ngspice reads the macro's MOS (3298 with the drawn crossing cells) in about 70 s, because each kit MOS carries its own copies of 48 binned model cards (CI run of 2026-12-20), and each run needs about 2.8 GB (2.85 GB for the access run at ss, measured by hand on 2026-12-21), which limits CI to seven parallel runs. Each ngspice run is single-threaded, so its wall time equals its CPU time (1238 s of user time against 1245 s of wall time in a development run of the function testbench at tt, measured with /usr/bin/time).

| testbench | simulated | runs | wall time of one run (s) | all runs (CPU min) |
|---|---|---|---|---|
| function | 34 cycles | 5 | 1068 to 1704 | 111 |
| checker | 34 cycles | 10 | 968 to 1503 | 200 |
| access | 6 cycles | 5 | 232 to 714 | 38 |
| access_flat | 6 cycles | 5 | 258 to 342 | 25 |
| stress | 11 cycles and 2 ramps of 0.5 us | 5 | 554 to 964 | 60 |
| startup | 2 cycles and a ramp | 10 | 100 to 128 | 20 |
| ripple | 22 cycles | 1 | 1315 | 22 |
| current | 12 cycles | 1 | 448 | 8 |
| offset | one resolve | 100 | 2 to 5 | 6 |
| crossing | two pairs, 1225 ns with 2 ramps | 5 | 24 to 28 | 2 |
| crossing_flat | one pair, 250 ns | 5 | 5 to 7 | 0.5 |
| crossing_edge | one pair, one edge each way | 35 | 1 to 57 | 7 |
| crossing_mismatch | one pair, 280 ns | 10 | 4 to 6 | 1 |
| crossing_pair (signoff/crossing.toml) | two drawn pairs, 1225 ns with 2 ramps | 5 | 46 to 53 | 4 |

Figures are from the CI run. The whole `.ci/run` took 4538 s (76 minutes) on 8 cores, with `signoff run -j 5` for the crossing pair and `signoff run -j 7` for the macro, against the aim of 100 minutes. Nothing was dropped to shorten it. The checker and function testbenches hold the cycles their rows name, and together take 62% of the CPU. The access run at ss took 714 s, so the access testbenches now have a 30-minute limit.

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason. Design failures and their fixes are kept as notes under doc/notes, and the design review of the architecture is in doc/design_review.rst.
