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
          mode_detect (senses vmid and vdd) --> snd, rel, sel for each half --> every crossing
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

The mode detector senses vmid in each domain and needs no pin. Each crossing has a sending side, in the domain that drives it, and a receiving side, and each side takes its own selects from the detector half in its own domain. On a change to flat, the sending side opens its bypass first (snd, from an early stage near VDD less a threshold), the receiving side lets go of its holders when vmid has fallen to between 0.06 V and 0.53 V, depending on the corner (rel), and its output mux moves to the bypass some 4 ns to 13 ns later (sel). On the return to stacked the order is reversed. No bypass path is then ever selected while it still carries a held level, and the macro keeps its contents through a change made with the clock stopped. The order holds for mode changes of 0.5 us down to 50 ns (mode detector notes, Ordered selects for each side).

## Results

The crossing cells ls_up and ls_dn are simulated from their extracted layouts (capacitance only), and every other block from its schematic, with junction areas and estimated wire loads. "CI run" is the clean-clone run of `.ci/run` (`make check`, which runs `signoff run` on signoff/crossing.toml and signoff/stacksram.toml) on this machine on 2026-12-23, at the commit that gives the enable delay and the act gate their gate loads, whose report is build/signoff/stacksram/report.json and whose table is build/signoff/stacksram/spec/table.md. signoff/crossing.toml ended in SIGNOFF PASS and signoff/stacksram.toml in SIGNOFF OPEN: every row that failed is listed in signoff/pending.

Read access is given for each dout driving one sky130_fd_sc_hd__inv_2 input through 10 fF of wire, the load of every macro testbench. A heavier load adds to it.

| row | limit | tt | ss | ff | sf | fs | status | run |
|---|---|---|---|---|---|---|---|---|
| function_typical, bit errors of 16 words written then read | 0 | 0 | | | | | met | CI run |
| function, the same at every corner | 0 | 0 | 0 | 0 | 0 | 0 | met | CI run |
| read_access, clock to dout, every read of the checkerboard, stacked (ns) | at most 8 | 4.76 | 7.88 | 4.11 | 7.25 | 4.78 | met | CI run |
| bitline_differential at sense enable, every read of the checkerboard (mV) | at least 120 | 261 | 264 | 238 | 285 | 220 | met | CI run |
| flat_access, clock to dout, every read of the checkerboard, flat (ns), stretch | at most 4 | 6.83 | 12.85 | 5.58 | 12.21 | 6.68 | missed | CI run |
| ripple_access, change with 100 mV ripple (%) | at most 15 | | 11.2 | | | | met | CI run |
| checkerboard, bit errors, stacked and flat | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | CI run |
| sense_offset_sigma, 100 samples (mV) | at most 10 | 6.28 | | | | | met | CI run |
| terminal_voltage, worst terminal pair (V) | at most 1.98 | 1.978 | 1.842 | 1.961 | 1.965 | 1.946 | met | CI run |
| stress_readback, bit errors after the mode changes | 0 | 0 | 0 | 0 | 0 | 0 | met | CI run |
| startup, bit errors, stacked and flat | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | CI run |
| top_rail_current (uA) | at most 120 | 148.7 | | | | | missed, pending | CI run |
| model_agreement, read_failure | | | | | | | not built, pending | none |
| logic_bench, logic_reset, flow rows | | | | | | | not built, pending | none |

The macro is also read at 1.80 V and -40 C, where no sign-off corner lies, by the cold read testbench (two stacked writes and a read of each value on every bit, each device corner with its own resistors and capacitors):

| own row | limit | tt | ss | ff | status | run |
|---|---|---|---|---|---|---|
| cold_read_array_terminal_v, array and periphery without the crossing cells (V) | at most 1.98 | 1.928 | 1.919 | 1.937 | met | CI run |
| cold_read_terminal_v, whole macro (V) | at most 1.98 | 2.006 | 1.998 | 2.019 | missed, pending | CI run |

The whole macro misses there on the down crossing's shield PMOS XSP, drain-source, which is the crossing cell's miss at 1.80 V and -40 C (Open items). The sense amplifiers hold their x nodes at vmid once they have decided, so that no latch NMOS sees more than the limit in these reads (doc/notes/sense-amp-cold-read.md). The cold read testbench caps its step at 100 ps, which reads peaks of a few tens of picoseconds several millivolts low.

The control path is run at 1.80 V and -40 C with a 2.5 ps step and gear integration by the cold select testbench: the controller, the mode detector, the up crossings of act, the address and wr, the row decoder and the replica, with the bit slices as gate loads, over a write, a read, a deselect and a read, with the pins changing 1 ns after each rising clock edge.

| own row | limit | tt | ss | ff | status | run |
|---|---|---|---|---|---|---|
| cold_select_decoder_terminal_v, row decoder (V) | at most 1.98 | 1.920 | 1.920 | 1.916 | met | CI run |
| cold_select_act_gate_terminal_v, act gate (V) | at most 1.98 | 1.928 | 1.936 | 1.916 | met | CI run |

Every stage of the decoder's enable delay and the act gate's latch output carry a gate load of their own, so that a fast input edge does not kick them past their rail (Gate outputs kicked past their rail when cold).

Before the crossing cells were drawn, their schematics with estimated wire loads gave 5.65 ns of read access at ss and 119.8 uA of top-rail current at tt (development runs of 2026-12-21). The drawn cells carry several times the wiring that was estimated on their key nets, and were resized for it (doc/notes/crossing-layout.md). The top-rail current is still open with the drawn cells. The read-back after a mode change is met since every crossing takes ordered selects for its sending and receiving side.

## The crossing pair

![Drawn crossing pair, ls_up left and ls_dn right](doc/images/crossing_layout.png)

layout/crossing.py draws one up and one down crossing cell device by device with klayout.db (`make layout` writes build/gds/). Each cell has two rows of devices facing a routing channel, with the deep n-wells, isolated p-wells and own n-wells that the schematic's bodies need. The picture is made by `make picture` (layout/picture.py). signoff/crossing.toml checks the drawn pair on its own:

| check | ls_up | ls_dn | run |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | clean | CI run |
| LVS | 56 devices, 12 ports match | 57 devices, 12 ports match | CI run |
| area (um2) | 2524 | 3209 | CI run |
| extracted wiring (fF) | 274 | 276 | CI run |
| shield well tied to vss (planted fault) | caught by LVS | | CI run |

Its row, crossing_terminal_v, runs the crossing testbench on the extracted pair with ideal mode selects, and gives 1.967 V at tt, 1.804 V at ss, 1.971 V at ff, 1.811 V at sf and 1.961 V at fs against 1.98 V (CI run; signoff/crossing.toml ends in SIGNOFF PASS). The own rows of the crossing testbenches in signoff/stacksram.toml run the same cells with the mode detector (CI run):

| own row | limit | worst | where | status |
|---|---|---|---|---|
| crossing_terminal_v (V) | at most 1.98 | 1.971 | ff | met |
| crossing_flips, crossing_output_errors, crossing_wrong_start | 0 | 0 | every corner | met |
| crossing_mode_change, outputs off their level | 0 | 0 | every corner | met |
| crossing_flat_terminal_v (V) | at most 1.98 | 2.030 | fs | missed, pending |
| crossing_flat_wrong_start | 0 | 0 | every corner | met |
| crossing_edge_terminal_v, 1 ps to 100 ns input edges (V) | at most 1.98 | 1.982 | tt, 100 ns | missed, pending |
| crossing_edge_bound_terminal_v, 1 ps to 10 ns input edges (V) | at most 1.98 | 1.972 | ff, 10 ns | met |
| crossing_input_edge, slowest crossing input of the macro (ns) | at most 3 | 0.25 | sf | met |
| crossing_edge_errors | 0 | 0 | every corner and edge | met |
| crossing_mismatch_terminal_v, 10 samples at ss (V) | at most 1.98 | 1.798 | ss | met |
| crossing_mismatch_flips, crossing_mismatch_outputs, crossing_mismatch_wrong_start | 0 | 0 | ss, every sample | met |
| mode_order, smallest gap between the ordered selects (ns) | at least 3 | 4.03 | ff | met |
| mode_select_edges, mode_select_missing, startup_selects | 0 | 0 | every corner | met |

The down cell's shield-gated pull-up takes 1.982 V at tt when its input edge lasts 100 ns, and three recorded attempts did not bring that under without slowing read access past its limit. The crossing cell therefore has a maximum input transition of 3 ns (10 % to 90 % at its input). The transition sweep holds the limit up to three times that at every corner, and the stress testbench measures every crossing input of the macro (stacksram/edges.py), whose slowest edge is 0.13 ns to 0.25 ns over the corners.

## Getting started

The macro needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item listed in signoff/pending, which CI prints.

Ramp vdd, vmid and vtop from 0 V together, with vtop - vmid never above VDD, as the start-up testbench does in 200 ns (vtop at twice vmid when stacked, vtop at vdd with vmid at 0 V when flat). No other power-up order has been simulated. Applying vtop first puts the whole of vtop - vmid across the thin-oxide devices of the top domain.

Run one write and read pass of the whole macro at the typical corner, printing every word read back:

```
make demo
```

Run the tests of the Python code, then draw the crossing pair and run the whole sign-off on every configuration in signoff/:

```
make check
```

## Run cost

The cost of the whole macro is set by two things. ngspice reads the macro's MOS (3443, counted in the function testbench's deck of the CI run below) in about 70 s, because each kit MOS carries its own copies of 48 binned model cards (CI run of 2026-12-20), and each run needs about 2.8 GB (2.85 GB for a run of the former access testbench at ss, measured by hand on 2026-12-21), which limits CI to seven parallel runs. Each ngspice run is single-threaded, so its wall time equals its CPU time (1238 s of user time against 1245 s of wall time in a development run of the function testbench at tt, measured with /usr/bin/time). Until the CI run below, the operating point cost another 5 to 15 minutes of every macro run, because ngspice scans the whole matrix for every .ic node at every operating-point iteration; the starting state is now held by conductances that are released in the first 10 ps, and the operating point takes seconds (Transient options of the macro testbenches, The operating point).

| testbench | simulated | runs | wall time of one run (s) | all runs (CPU min) |
|---|---|---|---|---|
| function | 34 cycles | 5 | 1345 to 1583 | 121 |
| checker | 34 cycles | 10 | 1263 to 1475 | 228 |
| stress | 11 cycles and 2 ramps of 0.5 us | 5 | 703 to 782 | 62 |
| cold_read | 5 cycles | 3 | 299 to 339 | 16 |
| cold_select | control path, 5 cycles at a 2.5 ps step | 3 | 801 to 869 | 42 |
| startup | 2 cycles and a ramp | 10 | 143 to 199 | 27 |
| ripple | 17 cycles | 1 | 857 | 14 |
| current | 12 cycles | 1 | 627 | 10 |
| offset | one resolve | 100 | 4 to 6 | 9 |
| mode_detect | the detector alone, 1250 ns with 2 ramps | 5 | 6 to 9 | under 1 |
| crossing | two pairs, 1225 ns with 2 ramps | 5 | 64 to 74 | 6 |
| crossing_flat | one pair, 250 ns | 5 | 14 to 17 | 1 |
| crossing_edge | one pair, one edge each way | 35 | 3 to 142 | 17 |
| crossing_mismatch | one pair, 280 ns | 10 | 10 to 14 | 2 |
| crossing_pair (signoff/crossing.toml) | two drawn pairs, 1225 ns with 2 ramps | 5 | 65 to 78 | 6 |

Figures are from the CI run of 2026-12-23 described under Results, each from the file times of its run folder, post step included. The whole `.ci/run` took 5229 s (87 minutes) and 557 CPU minutes of user time on 8 cores, with `signoff run -j 5` for the crossing pair and `signoff run -j 7` for the macro. The CI run of 2026-12-22 took 2723 s and 302 CPU minutes, with function runs of 802 s to 930 s against 1345 s to 1583 s here for nearly the same netlist, so most of the difference is the machine's speed during the run, which has varied by a factor of two between CI runs. The cold select testbench adds 42 CPU minutes, and its three runs were the last to start, so they set the end of the run. The checker testbench takes about 40 % of the CPU: it holds the 32 operations that its row names (the checkerboard and its inverse written and read on rows 0 and 15) and two cycles around them.

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason. `make corners` runs the crossing, offset, checkerboard and start-up testbenches outside CI at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors); its last run, with the cells redrawn for ordered selects, missed read_access at ss with low resistors and capacitors (8.16 ns) and crossing_terminal_v at ss, 1.80 V, -40 C (1.988 V), and both stand in signoff/pending (Corner crossings, Results with the ordered selects). The checkerboard testbench at that corner alone gave 8.213 ns of read access with the sense amplifiers' x-node holds and 8.184 ns with the eight-stage enable delay (development runs of 2026-12-23). crossing_terminal_v misses at 1.80 V and -40 C with typical and fast devices too, on the same down crossing's shield PMOS XSP (1.996 V with tt devices and 1.991 V with ff devices in the crossing testbench, development runs of 2026-12-22), so no device corner is safe when cold at the highest supply. Design failures and their fixes are kept as notes under doc/notes, and the design reviews are in doc/design_review.rst.
