# StackSRAM

StackSRAM is a 16 by 16 six-transistor SRAM macro in SKY130 for a microcontroller whose battery feeds a 2:1 switched-capacitor regulator. The array and all of its periphery sit in a voltage-stacked top domain, between the mid-rail (vmid, at VDD) and the top rail (vtop, at 2 VDD), while the controller and the pins run from 0 V to VDD. Every signal that crosses between the domains passes through one crossing cell, a fully static thin-oxide level shifter with a transmission-gate bypass for flat mode, where vmid is 0 V and vtop is VDD. Only thin-oxide 1.8 V devices are used, and the top domain's NMOS sit in deep n-well with their bodies on vmid.

The macro is delivered as hand-written ngspice subcircuits (cells/ and levels/), a SystemVerilog controller (rtl/) that ngspice runs through d_cosim and Icarus, plain ngspice testbenches (benches/), and Python measurement code (stacksram/).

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

A cycle works as follows. The controller registers row, col and wr at the rising clock edge, and din on writes and idle cycles only, so that a read leaves the data crossings still. The act gate, a project cell in the bottom domain, latches ce while the clock is low and raises act on the same edge. Precharge is released as act arrives in the top domain, and the wordline, write-driver and replica enables follow after an enable delay that outlasts the slowest static crossing. A read ends its wordline pulse when the replica bitline fires the sense amplifiers, and a write after a fixed top-domain delay. act falls with the clock, or after the act gate's own delay (4.7 ns at ff to 10 ns at ss) if the clock stops high, and precharge returns.

## Results

Every figure below is from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, and comes from the run named in its row. "CI run" is the clean-clone run of `.ci/run` (`make check`, `signoff run -j 7`) on this machine on 2026-12-20, whose report is build/signoff/stacksram/report.json and whose table is build/signoff/stacksram/spec/table.md.

| row | limit | tt | ss | ff | sf | fs | status | run |
|---|---|---|---|---|---|---|---|---|
| function_typical, bit errors of 16 words written then read | 0 | 0 | | | | | met | CI run |
| function, the same at every corner | 0 | 0 | 0 | 0 | 0 | 0 | met | CI run |
| read_access, clock to dout, stacked (ns) | at most 8 | 3.99 | 6.22 | 3.58 | 5.67 | 4.21 | met | CI run |
| bitline_differential at sense enable (mV) | at least 120 | 335 | 333 | 308 | 699 | 283 | met | CI run |
| flat_access, clock to dout, flat (ns), stretch | at most 4 | 3.65 | 6.11 | 3.13 | 5.66 | 3.68 | missed at ss and sf | CI run |
| ripple_access, change with 100 mV ripple (%) | at most 15 | | 8.3 | | | | met | CI run |
| checkerboard, bit errors, stacked and flat | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | CI run |
| sense_offset_sigma, 100 samples (mV) | at most 10 | 5.55 | | | | | met | CI run |
| terminal_voltage, worst terminal pair (V) | at most 1.98 | 2.146 | 1.971 | 2.128 | 3.122 | 2.106 | missed, pending | CI run |
| startup, bit errors, stacked and flat | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met | CI run |
| top_rail_current (uA) | at most 120 | 173.9 | | | | | missed, pending | CI run |
| model_agreement, read_failure | | | | | | | not built, pending | none |
| logic_bench, logic_reset, flow rows | | | | | | | not built, pending | none |

The access testbench also prints the clock-to-act time, 0.41 ns at tt and 0.71 ns at ss against the 1.0 ns budget, and the margin from the last static crossing to the wordline enable, 0.75 ns at tt and 0.57 ns at ff (0.52 ns flat at ff), its smallest. The stress testbench reads back every word at tt, ff and fs, and 3 and 6 wrong bits at ss and sf around the mode changes (see signoff/pending).

The crossing pair alone stays at or under 1.917 V at every corner, with stacked delays of at most 0.96 ns (up) and 1.02 ns (down) and flat delays of at most 1.07 ns and 0.67 ns (crossing testbench, `make crossing` and `signoff sim` at sf and fs on 2026-12-20, stress attempt 2 of the crossing cell). CI does not run it, because no row of the specification uses it until the crossing pair is drawn.


## Getting started

The macro needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item listed in signoff/pending, which CI prints.

Run one write and read pass of the whole macro at the typical corner, printing every word read back:

```
make demo
```

Run the tests of the Python code, then the whole sign-off on every configuration in signoff/:

```
make check
```

## Run cost

The cost of the whole macro is set by two things. ngspice reads the macro's 3247 MOS in about 70 s (the access run at tt less its six cycles), because each kit MOS carries its own copies of 48 binned model cards, and it needs 2.6 GB for each run, which limits CI to seven parallel runs. A 50 MHz cycle at tt then costs about 37 s of CPU, taken from the function and access runs at tt below. Each ngspice run is single-threaded, so its wall time equals its CPU time (1238 s of user time against 1245 s of wall time in a development run of the function testbench at tt, measured with /usr/bin/time).

| testbench | cycles | runs | wall time of one run (s) | all runs (CPU min) |
|---|---|---|---|---|
| function | 34 | 5 | 1233 to 1405 | 109 |
| checker | 34 | 10 | 1131 to 1314 | 202 |
| access | 6 | 5 | 227 to 297 | 23 |
| access_flat | 6 | 5 | 253 to 303 | 23 |
| stress | 11 and 2 ramps of 0.5 us | 5 | 539 to 687 | 53 |
| startup | 2 and a ramp | 10 | 108 to 146 | 21 |
| ripple | 22 | 1 | 891 | 15 |
| current | 12 | 1 | 491 | 8 |
| offset | none | 100 | 3 to 5 | 6 |

Figures are from the CI run. The whole `.ci/run` took 4284 s (71 minutes) on 8 cores with `signoff run -j 7`, against the aim of 30 minutes. Nothing was dropped to shorten it. The checker and function testbenches hold the cycles their rows name, and together take 68% of the CPU.

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason. Design failures and their fixes are kept as notes under doc/notes, and the design review of the architecture is in doc/design_review.rst.
