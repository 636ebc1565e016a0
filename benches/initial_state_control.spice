* Defined starting state of the control-path testbench
* Written by python3 -m stacksram.initial_state --control; do not edit by hand.

* The operating point alone can settle on a false solution (at sf it once put
* vmid near 3.1 V) or leave a latch balanced, so every latch starts in the
* state that the testbench's mode and a cleared controller give. The deck sets
* start_flat to 0 for stacked and 1 for flat before it includes this file.
*
* Each held node has a conductance of 1 S to its starting level while the
* control node start_hold is at 1 V, that is through the operating point, and the
* conductance falls to zero over the first 10 ps, when every held node is
* already at its level. One node of each pair is held, and the operating
* point solves the other through the pair's own gates. The holds do the work
* of .ic lines without their cost: ngspice scans the whole matrix for every
* .ic node at every operating-point iteration, and with .ic on both nodes of
* every pair the operating point took 411 s of the 796 s of a 200 ns function
* run at tt. With holds on all but four nodes (the mode detector and vmid,
* still by .ic) it took 3 s at tt and 23 s at ss, to the same node voltages
* within 1 mV (development runs of 2026-12-21).
.param start_mid = {vdd * (1 - start_flat)}
.param start_top = {vtop - start_flat * (vtop - vdd)}
Vhold start_hold 0 pwl(0 1 10p 0)

* Mid-rail
* The mid-rail is held at its source during the operating point. The latch
* levels above are given against it, and at sf the solution otherwise slid to
* vmid near 2.5 V with every latch level off its own domain. The rail check
* of each testbench then judges the rails over the first nanoseconds, after
* the hold is released.
Bhold1 vmid 0 i = v(start_hold) * (v(vmid) - {start_mid})

* Mode detector stages and their selects, which every crossing loads
Bhold2 xmacro.xmode.flat 0 i = v(start_hold) * (v(xmacro.xmode.flat) - {vdd * start_flat})
Bhold3 xmacro.xmode.stk 0 i = v(start_hold) * (v(xmacro.xmode.stk) - {vdd * (1 - start_flat)})
Bhold4 xmacro.xmode.stk_t 0 i = v(start_hold) * (v(xmacro.xmode.stk_t) - {start_top * (1 - start_flat)})
Bhold5 xmacro.xmode.flat_e 0 i = v(start_hold) * (v(xmacro.xmode.flat_e) - {vdd * start_flat})
Bhold6 xmacro.xmode.stacked_e 0 i = v(start_hold) * (v(xmacro.xmode.stacked_e) - {start_top * (1 - start_flat)})

* Up crossings, every input low
Bhold7 xmacro.xup_act.input_b 0 i = v(start_hold) * (v(xmacro.xup_act.input_b) - {vdd}) $ xmacro.xup_act.sense follows at 0
Bhold8 xmacro.xup_act.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_act.drive_neg) - {vdd}) $ xmacro.xup_act.drive_pos follows at 0
Bhold9 xmacro.xup_act.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_act.latch_neg) - {start_top}) $ xmacro.xup_act.latch_pos follows at {start_mid}
Bhold10 xmacro.xup_act.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_act.shift_neg) - {start_top}) $ xmacro.xup_act.mux_neg follows at {start_top}
Bhold11 xmacro.xup_row0.input_b 0 i = v(start_hold) * (v(xmacro.xup_row0.input_b) - {vdd}) $ xmacro.xup_row0.sense follows at 0
Bhold12 xmacro.xup_row0.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_row0.drive_neg) - {vdd}) $ xmacro.xup_row0.drive_pos follows at 0
Bhold13 xmacro.xup_row0.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_row0.latch_neg) - {start_top}) $ xmacro.xup_row0.latch_pos follows at {start_mid}
Bhold14 xmacro.xup_row0.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_row0.shift_neg) - {start_top}) $ xmacro.xup_row0.mux_neg follows at {start_top}
Bhold15 xmacro.xup_row1.input_b 0 i = v(start_hold) * (v(xmacro.xup_row1.input_b) - {vdd}) $ xmacro.xup_row1.sense follows at 0
Bhold16 xmacro.xup_row1.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_row1.drive_neg) - {vdd}) $ xmacro.xup_row1.drive_pos follows at 0
Bhold17 xmacro.xup_row1.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_row1.latch_neg) - {start_top}) $ xmacro.xup_row1.latch_pos follows at {start_mid}
Bhold18 xmacro.xup_row1.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_row1.shift_neg) - {start_top}) $ xmacro.xup_row1.mux_neg follows at {start_top}
Bhold19 xmacro.xup_row2.input_b 0 i = v(start_hold) * (v(xmacro.xup_row2.input_b) - {vdd}) $ xmacro.xup_row2.sense follows at 0
Bhold20 xmacro.xup_row2.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_row2.drive_neg) - {vdd}) $ xmacro.xup_row2.drive_pos follows at 0
Bhold21 xmacro.xup_row2.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_row2.latch_neg) - {start_top}) $ xmacro.xup_row2.latch_pos follows at {start_mid}
Bhold22 xmacro.xup_row2.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_row2.shift_neg) - {start_top}) $ xmacro.xup_row2.mux_neg follows at {start_top}
Bhold23 xmacro.xup_row3.input_b 0 i = v(start_hold) * (v(xmacro.xup_row3.input_b) - {vdd}) $ xmacro.xup_row3.sense follows at 0
Bhold24 xmacro.xup_row3.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_row3.drive_neg) - {vdd}) $ xmacro.xup_row3.drive_pos follows at 0
Bhold25 xmacro.xup_row3.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_row3.latch_neg) - {start_top}) $ xmacro.xup_row3.latch_pos follows at {start_mid}
Bhold26 xmacro.xup_row3.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_row3.shift_neg) - {start_top}) $ xmacro.xup_row3.mux_neg follows at {start_top}
Bhold27 xmacro.xup_col0.input_b 0 i = v(start_hold) * (v(xmacro.xup_col0.input_b) - {vdd}) $ xmacro.xup_col0.sense follows at 0
Bhold28 xmacro.xup_col0.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_col0.drive_neg) - {vdd}) $ xmacro.xup_col0.drive_pos follows at 0
Bhold29 xmacro.xup_col0.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_col0.latch_neg) - {start_top}) $ xmacro.xup_col0.latch_pos follows at {start_mid}
Bhold30 xmacro.xup_col0.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_col0.shift_neg) - {start_top}) $ xmacro.xup_col0.mux_neg follows at {start_top}
Bhold31 xmacro.xup_col1.input_b 0 i = v(start_hold) * (v(xmacro.xup_col1.input_b) - {vdd}) $ xmacro.xup_col1.sense follows at 0
Bhold32 xmacro.xup_col1.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_col1.drive_neg) - {vdd}) $ xmacro.xup_col1.drive_pos follows at 0
Bhold33 xmacro.xup_col1.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_col1.latch_neg) - {start_top}) $ xmacro.xup_col1.latch_pos follows at {start_mid}
Bhold34 xmacro.xup_col1.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_col1.shift_neg) - {start_top}) $ xmacro.xup_col1.mux_neg follows at {start_top}
Bhold35 xmacro.xup_wr.input_b 0 i = v(start_hold) * (v(xmacro.xup_wr.input_b) - {vdd}) $ xmacro.xup_wr.sense follows at 0
Bhold36 xmacro.xup_wr.drive_neg 0 i = v(start_hold) * (v(xmacro.xup_wr.drive_neg) - {vdd}) $ xmacro.xup_wr.drive_pos follows at 0
Bhold37 xmacro.xup_wr.latch_neg 0 i = v(start_hold) * (v(xmacro.xup_wr.latch_neg) - {start_top}) $ xmacro.xup_wr.latch_pos follows at {start_mid}
Bhold38 xmacro.xup_wr.shift_neg 0 i = v(start_hold) * (v(xmacro.xup_wr.shift_neg) - {start_top}) $ xmacro.xup_wr.mux_neg follows at {start_top}

* Replica load cells holding 0 on the rbl side, as the array cells do
Bhold39 xmacro.xarray.xreplica.xoff4.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff4.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff4.qb follows at {start_top}
Bhold40 xmacro.xarray.xreplica.xoff5.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff5.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff5.qb follows at {start_top}
Bhold41 xmacro.xarray.xreplica.xoff6.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff6.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff6.qb follows at {start_top}
Bhold42 xmacro.xarray.xreplica.xoff7.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff7.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff7.qb follows at {start_top}
Bhold43 xmacro.xarray.xreplica.xoff8.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff8.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff8.qb follows at {start_top}
Bhold44 xmacro.xarray.xreplica.xoff9.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff9.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff9.qb follows at {start_top}
Bhold45 xmacro.xarray.xreplica.xoff10.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff10.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff10.qb follows at {start_top}
Bhold46 xmacro.xarray.xreplica.xoff11.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff11.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff11.qb follows at {start_top}
Bhold47 xmacro.xarray.xreplica.xoff12.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff12.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff12.qb follows at {start_top}
Bhold48 xmacro.xarray.xreplica.xoff13.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff13.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff13.qb follows at {start_top}
Bhold49 xmacro.xarray.xreplica.xoff14.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff14.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff14.qb follows at {start_top}
Bhold50 xmacro.xarray.xreplica.xoff15.q 0 i = v(start_hold) * (v(xmacro.xarray.xreplica.xoff15.q) - {start_mid}) $ xmacro.xarray.xreplica.xoff15.qb follows at {start_top}
