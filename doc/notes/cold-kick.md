# Gate outputs kicked past their rail when cold

## The fault

Two plain inverter stages kicked their output past its rail for a few tens of picoseconds when their input swung, and at VDD = 1.80 V and -40 C the peak reached the 1.98 V limit. Every word read back correctly, so the fault was overstress, not function.

| block | node | devices | control-path testbench, tt, ss, ff (V) |
|---|---|---|---|
| row decoder, enable delay | d2 (d4 at ff), about 0.17 V below vmid | PMOS of Xdl2 drain-source, of Xdl3 gate-source | 1.9788, 1.9790, 1.9782 |
| act gate, enable latch | en, about 0.18 V above vdd | Xen XMN drain-source, Xen_b XMN gate-source, Xgclk_b XMNA gate-body | 1.970, 1.981, 1.956 |

The figures are from the control-path testbench at 1.80 V and -40 C with 2.5 ps steps (development runs of 2026-12-23). The decoder peaks on the first read, where the regulator's ripple opens vtop - vmid to 1.81 V, and stays 1 mV inside the limit in this testbench. The act gate peaks on the deselect's falling clock edge.

## Cause

When an inverter's input swings fast, the gate-drain capacitance and channel charge of its devices couple the edge onto the output before the device that is turning on takes the output over. On a lightly loaded output this first moves the node past its rail.

In the enable delay (twelve inverters of 0.42/0.35 um, each loaded by the next one only) every falling input kicked the next node about 0.17 V to 0.2 V below vmid while vtop sat on that stage's PMOS source. In the act gate, a deselect opens the enable latch on the falling clock edge, and the pass gate Xopen then drives hold from 0 V to vdd in about 0.1 ns. Xen's output en, held at vdd by its PMOS, was kicked 0.18 V above vdd before its NMOS pulled it down. Both kicks grow as the temperature falls.

## Why the testbenches missed it

The macro testbenches run with a 1 ns step and device bypass, so the step is left to truncation-error control, which steps over peaks this short. The stress testbench runs at the five sign-off corners, whose cold corners are at 1.62 V. The cold read testbench at 1.80 V and -40 C holds ce high from its first write to its end, so it never deselects, and its 100 ps cap reads these peaks low. Over the first 30 ns of the control-path testbench at tt, a 100 ps cap gave 1.964 V for the decoder against 1.975 V at 5 ps.

## The control-path testbench

benches/cold_select.sp runs the controller (act gate on transistors, registers through d_cosim), the mode detector, the up crossings of act, the address and wr from their drawn layouts, the row decoder, the replica and the decoupling, with the bit slices replaced by their gate loads. The pins come through the kit buffers as in the macro testbenches. A write, a read, a deselect and a read follow each other, with the pins changing 1 ns after each rising edge, so that the deselect reaches the act gate's latch on the falling clock edge. The regulator's ripple is turned so that its trough falls in the first read. Only the nodes of the decoder and the act gate are saved, so a run writes about 50 MB.

The step is capped at 2.5 ps, with gear integration. At 2 ps and 1 ps, and at 2 ps with itl4 = 100, ngspice stopped at tt with a time step too small at 20.869 ns, where a register output's ramp starts while the act crossing's latch flips. It ran through that point at 1.5, 2.5, 3 and 5 ps, and at 1 ps with itl4 = 100 (development runs to 23 ns or 30 ns). The peaks at tt after the repair, development runs of 2026-12-23 to 52 ns or 100 ns:

| integration and step | decoder (V) | act gate (V) |
|---|---|---|
| trapezoidal, 2.5 ps | 1.9217 | 1.9285 |
| trapezoidal, 1.25 ps | 1.9206 | 1.9286 |
| trapezoidal, 0.625 ps | 1.9207 | 1.9287 |
| gear, 2.5 ps (taken) | 1.9200 | 1.9283 |
| gear, 1.25 ps | 1.9205 | 1.9286 |

Halving the gear step moves the decoder's peak by 0.5 mV and the act gate's by 0.3 mV, while the trapezoidal rule at 2.5 ps reads the decoder 1.1 mV high. A gear run costs about a fifth more than a trapezoidal one.

The whole macro was run once at tt before the repair with the same pattern, ripple and step (trapezoidal, 2.5 ps, development run of 2026-12-23). It gave 1.9796 V for the decoder and 1.9706 V for the act gate, against 1.9795 V and 1.9706 V from the control-path testbench with the same settings, so the gate loads in place of the bit slices change neither peak.

## Enable delay

The decoder was run alone for the choice of chain, with act driven through a copy of the up crossing's output stage and 10 fF, vtop - vmid held at 1.81 V when cold, and a 1 ps step. The widest swing of a decoder node against the opposite rail stands for the worst pair of the devices on it. The delays from act to en_d are at the ss and ff sign-off corners, and the chain must not be shorter at ff than before (enable margin over the last static crossing) nor longer at ss (read access). Nine of the seventeen chains that were run, development runs of 2026-12-23:

| chain | widest swing at tt, ss, ff, 1.80 V, -40 C (V) | act to en_d, ff (ns) | act to en_d, ss (ns) | ss over ff |
|---|---|---|---|---|
| twelve inverters, L 0.35 um, as built | 1.992, 1.992, 1.989 | 1.216 | 2.225 | 1.83 |
| twelve, L 0.15 um, gate load 0.42/0.5 um on each input | 1.894, 1.897, 1.890 | 0.787 | 1.629 | 2.07 |
| twelve, L 0.25 um, gate load 0.42/0.35 um on each input | 1.903, 1.908, 1.898 | 1.235 | 2.229 | 1.81 |
| twelve, L 0.25 um, gate load 0.42/0.3 um on each output | 1.899, 1.900, 1.896 | 1.228 | 2.231 | 1.82 |
| ten, L 0.3 um, gate load 0.42/0.3 um on each output | 1.915, 1.916, 1.912 | 1.238 | 2.238 | 1.81 |
| eight, L 0.35 um, gate load 0.42/0.4 um on each input | 1.937, 1.941, 1.931 | 1.226 | 2.178 | 1.78 |
| eight, L 0.35 um, gate load 0.42/0.3 um on each output | 1.931, 1.932, 1.929 | 1.201 | 2.157 | 1.80 |
| eight, L 0.35 um, gate load 0.42/0.35 um on each output | 1.926, 1.927, 1.923 | 1.246 | 2.235 | 1.79 |
| eight, L 0.35 um, gate load 0.42/0.32 um on each output (taken) | 1.929, 1.930, 1.926 | 1.219 | 2.189 | 1.80 |

A gate load on a node is an NMOS on vmid and a PMOS on vtop with their gates on the node. Each is inverted while the node sits at the rail that the other device's kick would pass, so it loads the node where the kick happens. Shorter devices spread more from ff to ss against the crossings, and a load on each input leaves the last node, which feeds the enable NAND, unloaded. Eight stages of L 0.35 um with a load on each output keep the spread of the chain that was built, and the load's length sets the delay at ff. At 0.32 um the chain is 3 ps longer at ff and 36 ps shorter at ss than before. It has 4.5 um2 of gate against 3.5 um2.

## Act gate

The act gate was run alone for the choice, with clk through a kit clkbuf_4 and 20 fF and ce through a buf_2 and 4 fF, both from 0.2 ns ramps, ce changing 1 ns after the rising edge, act loaded by a copy of the up crossing's input stage, and a 2 ps step. Its clock carries only the controller's 20 fF, so it reads the act gate's peak about 5 mV above the control-path testbench (1.976 V against 1.970 V at tt). Development runs of 2026-12-23:

| act gate | worst pair at tt, ss, ff, 1.80 V, -40 C (V) | en above vdd at ss, 1.80 V (V) |
|---|---|---|
| as built, Xen 0.42/0.84 um | 1.976, 1.985, 1.963 | 0.185 |
| Xen NMOS 0.84 um | 1.971, 1.972, 1.965 | 0.172 |
| Xen NMOS 1.26 um | 1.971, 1.970, 1.968 | 0.170 |
| Xen PMOS 0.42 um | 2.011, 2.032, 1.987 | 0.232 |
| Xen PMOS 0.42 um, NMOS gate load 0.42/0.5 um on en | 1.966, 1.982, 1.946 | 0.182 |
| Xen NMOS 0.84 um, NMOS gate load 0.42/0.5 um on en | 1.949, 1.950, 1.941 | 0.150 |
| NMOS gate load 0.84/0.5 um on en (taken) | 1.932, 1.939, 1.920 | 0.139 |

A stronger pull-down in Xen takes en a little sooner but adds its own coupling, and a smaller PMOS makes the kick worse. The gate load on en, an NMOS with its gate on en and its channel on vss, is inverted while en is high, which is when the kick comes. Clock to act is unchanged (0.281 ns at the ss sign-off corner, in both).

## Results

The figures after the repair are from development runs of 2026-12-23. Those before it are from development runs of the same day for the control-path testbench (gear, 2.5 ps) and for read access at ss with low R and C, and from the CI run of 2026-12-22 for the rest.

| figure | before | after |
|---|---|---|
| cold_select_decoder_terminal_v at tt, ss, ff (V) | 1.9788, 1.9790, 1.9782 | 1.920, 1.920, 1.916 |
| cold_select_act_gate_terminal_v at tt, ss, ff (V) | 1.970, 1.981, 1.956 | 1.928, 1.936, 1.916 |
| cold_read_array_terminal_v at tt, ss, ff (V) | 1.950, 1.965, 1.953 | 1.928, 1.919, 1.937 |
| cold_read_terminal_v at tt, ss, ff (V) | 2.007, 1.998, 2.019 | 2.006, 1.998, 2.019 |
| read_access, checkerboard at ss (ns) | 7.897 | 7.880 |
| bitline_differential, checkerboard at ss (mV) | 262.7 | 264.5 |
| read_access at ss with low R and C (ns) | 8.213 | 8.184 |
| terminal_voltage at tt (V) | 1.978 | 1.978 |
| top_rail_current at tt (uA) | 148.66 | 148.66 |

The CI run of 2026-12-23 gave the same figures for every row of the table that it runs. The worst decoder device is still the PMOS on the enable delay's d2, and the worst act gate device is still Xen's NMOS, each with more than 40 mV in hand. The worst pair of the cold read testbench's array is now a bit-line equalizer of the precharge. terminal_voltage at tt and cold_read_terminal_v lie in the down crossings, which did not change.

The cold read testbench still caps its step at 100 ps, so its rows read peaks of tens of picoseconds low in every block. Only the decoder and the act gate are run at a 2.5 ps step.
