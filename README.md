# StackSRAM

StackSRAM is a 16 by 16 six-transistor SRAM macro in SKY130 for a microcontroller whose battery feeds a 2:1 switched-capacitor regulator. The array and all of its periphery sit in a voltage-stacked top domain, between the mid-rail (vmid, at VDD) and the top rail (vtop, at 2 VDD), while the controller and the pins run from 0 V to VDD. Every signal that crosses between the domains passes through one crossing cell, a fully static thin-oxide level shifter with a transmission-gate bypass for flat mode, where vmid is 0 V and vtop is VDD. Only thin-oxide 1.8 V devices are used, and the top domain's NMOS sit in deep n-well with their bodies on vmid.

The macro is delivered as hand-written ngspice subcircuits (cells/ and levels/), a SystemVerilog controller (rtl/) that ngspice runs through d_cosim and Icarus, plain ngspice testbenches (benches/), and Python measurement code (stacksram/).

## Block diagram

```
 pins, 0..VDD                     bottom domain | top domain, vmid..vtop
 clk ce we row col din --> ctrl --> ls_up x12 ----> row_decoder --> 16 wordlines
        (d_cosim registers,                         precharge, col_mux, write_driver
         kit clock gate for act)                    (4 bits x 4 columns x 16 rows)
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

A cycle works as follows. The controller registers row, col, din and wr at the rising clock edge, and a kit clock gate raises act on the same edge. Precharge is released as act arrives in the top domain, and the wordline, write-driver and replica enables follow after an enable delay that outlasts the slowest static crossing. A read ends its wordline pulse when the replica bitline fires the sense amplifiers, and a write after a fixed top-domain delay. act falls with the clock, or a fixed time after it rose if the clock stops high, and precharge returns.

## Results

RESULTS_TABLE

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

RUN_COST_TABLE

## Open items

Everything that is not met or not built yet is listed in signoff/pending with its reason. Design failures and their fixes are kept as notes under doc/notes, and the design review of the architecture is in doc/design_review.rst.
