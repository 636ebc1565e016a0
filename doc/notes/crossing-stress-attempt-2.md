# Crossing stress, attempt 2

## Circuit

Attempt 2 applies the second candidate cure of the architecture, a MIM capacitor (sky130_fd_pr__cap_mim_m3_1) from the source of each shield to its drain. It is 5 by 5 um (about 53 fF) in ls_up and 6 by 6 um (about 76 fF) in ls_dn, with the bottom plate on the drive node. This is the circuit now in cells/ls_up.spice and cells/ls_dn.spice.

An idle shield drain still rests at vtop in ls_up and at 0 V in ls_dn, but the capacitor now moves it by nearly the whole source swing within the same edge. The shield, its clamp and its pull-down therefore begin to conduct with about VDD across them, and the excess over VDD is set by the ratio of the capacitor to the rest of the drain node. When a side is released, the same capacitor returns its drain to about vdd at once, which turns the released pull-down (pull-up in ls_dn) off.

The capacitor takes over the first part of every transition, so the other devices were resized around it:

- The ls_up shield only has to sink the latch current after the edge and shrinks to 0.84/0.15 um. In ls_dn a 2.52/0.15 um shield PMOS charges the drain during the edge and makes up the shortfall of the coupling.
- The clamps are LVT and the pull-downs and pull-ups have standard Vt, so that on a released side the clamp recharges the shield drain before the pull-down conducts.
- The latch devices stay small (0.42 um) and the ls_up pull-downs grow to 1.5 um, so that the latches still flip in flat mode, where the pull-downs have only VDD of gate drive.
- A released latch node moves quickly only to about a threshold past its rail and then follows its shield drain while the clamp recharges the capacitor. The output stages therefore have their input device on the released side in LVT (NMOS in ls_up, PMOS in ls_dn) and trip before that knee.
- The ls_dn output stage is a NAND with stk, so that in flat mode the channel charge of its LVT PMOS cannot kick the lightly loaded output above vdd.

## Results

The testbench, its events and the stress post step are those of attempt 1. The peak stays below the specification's limit of 1.98 V at all five corners. The smallest margin is 63 mV, at tt.

| corner | peak (V) | device | pair | moment |
|---|---|---|---|---|
| tt | 1.917 | xdn.xsp, shield PMOS of ls_dn | drain-source | down input rising, stacked, 1212.26 ns |
| ss | 1.793 | xdn.xran, bottom bypass NMOS of ls_dn | source-body | change to stacked, 940.05 ns |
| ff | 1.909 | xdn.xsp, shield PMOS of ls_dn | drain-source | down input rising, stacked, 1212.23 ns |
| sf | 1.788 | xup_driver.x0, kit buffer driving ls_up | drain-source | up input rising, stacked, 25.11 ns |
| fs | 1.883 | xdn.xoq, flat-mode PMOS of the ls_dn output NAND | drain-gate | down input rising, flat, 602.29 ns |

The worst ls_up device is the top bypass PMOS xup.xrap at tt (1.883 V source-body, change to stacked at 891.68 ns) and its shield NMOS at ff (1.870 V drain-source, up input falling at 1210.23 ns).

| corner | stacked edges (V) | change to flat (V) | flat edges (V) | change to stacked (V) | stacked edges after the return (V) |
|---|---|---|---|---|---|
| tt | 1.915 | 1.851 | 1.898 | 1.883 | 1.917 |
| ss | 1.734 | 1.681 | 1.727 | 1.793 | 1.735 |
| ff | 1.904 | 1.853 | 1.898 | 1.870 | 1.909 |

The same bench with 50 ns ramps in place of 0.5 us gives 1.917 V (tt), 1.811 V (ss), 1.909 V (ff), 1.802 V (sf) and 1.919 V (fs), with the outputs right after both changes.

## Mode changes

The detector halves switch at the mid-rail levels below, measured with vmid ramped over 10 us and vtop held at vmid plus VDD. The bypass is therefore deselected before vmid passes 1.0 V on a change to stacked, and every bypass node stays within its own domain up to that point.

| corner | stk rises at vmid (V) | stk falls at vmid (V) | stk_t rises at vmid (V) | stk_t falls at vmid (V) |
|---|---|---|---|---|
| tt | 0.94 | 0.62 | 0.89 | 0.51 |
| ss | 0.95 | 0.49 | 0.94 | 0.38 |
| ff | 0.90 | 0.67 | 0.83 | 0.52 |
| sf | 0.86 | 0.45 | 0.99 | 0.50 |
| fs | 0.97 | 0.71 | 0.74 | 0.42 |

While vmid ramps and the detector still selects stacked mode, the holders of the two bypass nodes on either side of each clamp sit on different rails, so a little current flows through the clamps. Over the change to flat, the two cells and the detector draw 47 uA (ss) to 112 uA (ff) from vdd on average. In both steady states they draw under 1.2 uA.

## Delays

| corner | up rise (ns) | up fall (ns) | down rise (ns) | down fall (ns) | flat up rise (ns) | flat up fall (ns) | flat down rise (ns) | flat down fall (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.56 | 0.57 | 0.37 | 0.62 | 0.51 | 0.59 | 0.22 | 0.33 |
| ss | 0.83 | 0.96 | 0.70 | 0.99 | 0.99 | 1.04 | 0.32 | 0.67 |
| ff | 0.51 | 0.44 | 0.31 | 0.58 | 0.40 | 0.51 | 0.20 | 0.28 |
| sf | 0.64 | 0.84 | 0.61 | 1.02 | 0.90 | 1.07 | 0.25 | 0.48 |
| fs | 0.78 | 0.53 | 0.38 | 0.57 | 0.44 | 0.58 | 0.25 | 0.39 |

Both latches flip on every stacked edge and the outputs are right after both mode changes at every corner.

## Limits of this result

These figures come from the schematic with estimated wire loads and without mismatch. The coupling ratio depends on the capacitance of the drawn shield drain node, so you must repeat the run on the extracted crossing pair before the margin of 63 mV is relied on. The shield drain node should be kept short in the layout for the same reason.
