* Defined starting state of the macro testbenches
* Written by python3 -m stacksram.initial_state; do not edit by hand.

* The operating point alone can settle on a false solution (at sf it once put
* vmid near 3.1 V) or leave a latch balanced, so every latch starts in the
* state that the testbench's mode and a cleared controller give. The deck sets
* start_flat to 0 for stacked and 1 for flat before it includes this file.
.param start_mid = {vdd * (1 - start_flat)}
.param start_top = {vtop - start_flat * (vtop - vdd)}

* Mid-rail
* The mid-rail is held at its source during the operating point. The latch
* levels above are given against it, and at sf the solution otherwise slid to
* vmid near 2.5 V with every latch level off its own domain. The rail check
* of each testbench then judges the rails over the first nanoseconds, after
* the hold is released.
.ic v(vmid)={start_mid}

* Mode detector and its selects, which every crossing loads
.ic v(xmacro.xmode.flat)={vdd * start_flat} v(xmacro.xmode.stacked)={start_top * (1 - start_flat)}
.ic v(xmacro.stk)={vdd * (1 - start_flat)} v(xmacro.stk_b)={vdd * start_flat}
.ic v(xmacro.stk_t)={start_top * (1 - start_flat)} v(xmacro.stk_tb)={vdd}

* Up crossings, every input low
.ic v(xmacro.xup_act.input_b)={vdd} v(xmacro.xup_act.sense)=0
.ic v(xmacro.xup_act.drive_neg)={vdd} v(xmacro.xup_act.drive_pos)=0
.ic v(xmacro.xup_act.latch_neg)={start_top} v(xmacro.xup_act.latch_pos)={start_mid}
.ic v(xmacro.xup_act.shift_neg)={start_top} v(xmacro.xup_act.mux_neg)={start_top}
.ic v(xmacro.xup_row0.input_b)={vdd} v(xmacro.xup_row0.sense)=0
.ic v(xmacro.xup_row0.drive_neg)={vdd} v(xmacro.xup_row0.drive_pos)=0
.ic v(xmacro.xup_row0.latch_neg)={start_top} v(xmacro.xup_row0.latch_pos)={start_mid}
.ic v(xmacro.xup_row0.shift_neg)={start_top} v(xmacro.xup_row0.mux_neg)={start_top}
.ic v(xmacro.xup_row1.input_b)={vdd} v(xmacro.xup_row1.sense)=0
.ic v(xmacro.xup_row1.drive_neg)={vdd} v(xmacro.xup_row1.drive_pos)=0
.ic v(xmacro.xup_row1.latch_neg)={start_top} v(xmacro.xup_row1.latch_pos)={start_mid}
.ic v(xmacro.xup_row1.shift_neg)={start_top} v(xmacro.xup_row1.mux_neg)={start_top}
.ic v(xmacro.xup_row2.input_b)={vdd} v(xmacro.xup_row2.sense)=0
.ic v(xmacro.xup_row2.drive_neg)={vdd} v(xmacro.xup_row2.drive_pos)=0
.ic v(xmacro.xup_row2.latch_neg)={start_top} v(xmacro.xup_row2.latch_pos)={start_mid}
.ic v(xmacro.xup_row2.shift_neg)={start_top} v(xmacro.xup_row2.mux_neg)={start_top}
.ic v(xmacro.xup_row3.input_b)={vdd} v(xmacro.xup_row3.sense)=0
.ic v(xmacro.xup_row3.drive_neg)={vdd} v(xmacro.xup_row3.drive_pos)=0
.ic v(xmacro.xup_row3.latch_neg)={start_top} v(xmacro.xup_row3.latch_pos)={start_mid}
.ic v(xmacro.xup_row3.shift_neg)={start_top} v(xmacro.xup_row3.mux_neg)={start_top}
.ic v(xmacro.xup_col0.input_b)={vdd} v(xmacro.xup_col0.sense)=0
.ic v(xmacro.xup_col0.drive_neg)={vdd} v(xmacro.xup_col0.drive_pos)=0
.ic v(xmacro.xup_col0.latch_neg)={start_top} v(xmacro.xup_col0.latch_pos)={start_mid}
.ic v(xmacro.xup_col0.shift_neg)={start_top} v(xmacro.xup_col0.mux_neg)={start_top}
.ic v(xmacro.xup_col1.input_b)={vdd} v(xmacro.xup_col1.sense)=0
.ic v(xmacro.xup_col1.drive_neg)={vdd} v(xmacro.xup_col1.drive_pos)=0
.ic v(xmacro.xup_col1.latch_neg)={start_top} v(xmacro.xup_col1.latch_pos)={start_mid}
.ic v(xmacro.xup_col1.shift_neg)={start_top} v(xmacro.xup_col1.mux_neg)={start_top}
.ic v(xmacro.xup_din0.input_b)={vdd} v(xmacro.xup_din0.sense)=0
.ic v(xmacro.xup_din0.drive_neg)={vdd} v(xmacro.xup_din0.drive_pos)=0
.ic v(xmacro.xup_din0.latch_neg)={start_top} v(xmacro.xup_din0.latch_pos)={start_mid}
.ic v(xmacro.xup_din0.shift_neg)={start_top} v(xmacro.xup_din0.mux_neg)={start_top}
.ic v(xmacro.xup_din1.input_b)={vdd} v(xmacro.xup_din1.sense)=0
.ic v(xmacro.xup_din1.drive_neg)={vdd} v(xmacro.xup_din1.drive_pos)=0
.ic v(xmacro.xup_din1.latch_neg)={start_top} v(xmacro.xup_din1.latch_pos)={start_mid}
.ic v(xmacro.xup_din1.shift_neg)={start_top} v(xmacro.xup_din1.mux_neg)={start_top}
.ic v(xmacro.xup_din2.input_b)={vdd} v(xmacro.xup_din2.sense)=0
.ic v(xmacro.xup_din2.drive_neg)={vdd} v(xmacro.xup_din2.drive_pos)=0
.ic v(xmacro.xup_din2.latch_neg)={start_top} v(xmacro.xup_din2.latch_pos)={start_mid}
.ic v(xmacro.xup_din2.shift_neg)={start_top} v(xmacro.xup_din2.mux_neg)={start_top}
.ic v(xmacro.xup_din3.input_b)={vdd} v(xmacro.xup_din3.sense)=0
.ic v(xmacro.xup_din3.drive_neg)={vdd} v(xmacro.xup_din3.drive_pos)=0
.ic v(xmacro.xup_din3.latch_neg)={start_top} v(xmacro.xup_din3.latch_pos)={start_mid}
.ic v(xmacro.xup_din3.shift_neg)={start_top} v(xmacro.xup_din3.mux_neg)={start_top}
.ic v(xmacro.xup_wr.input_b)={vdd} v(xmacro.xup_wr.sense)=0
.ic v(xmacro.xup_wr.drive_neg)={vdd} v(xmacro.xup_wr.drive_pos)=0
.ic v(xmacro.xup_wr.latch_neg)={start_top} v(xmacro.xup_wr.latch_pos)={start_mid}
.ic v(xmacro.xup_wr.shift_neg)={start_top} v(xmacro.xup_wr.mux_neg)={start_top}

* Down crossings, every sense amplifier holding 0
.ic v(xmacro.xdn0.input_b)={start_top} v(xmacro.xdn0.sense)={start_mid}
.ic v(xmacro.xdn0.drive_neg)={start_top} v(xmacro.xdn0.drive_pos)={start_mid}
.ic v(xmacro.xdn0.latch_neg)={vdd} v(xmacro.xdn0.latch_pos)=0
.ic v(xmacro.xdn0.shift_neg)={vdd} v(xmacro.xdn0.mux_neg)={vdd}
.ic v(xmacro.xdn1.input_b)={start_top} v(xmacro.xdn1.sense)={start_mid}
.ic v(xmacro.xdn1.drive_neg)={start_top} v(xmacro.xdn1.drive_pos)={start_mid}
.ic v(xmacro.xdn1.latch_neg)={vdd} v(xmacro.xdn1.latch_pos)=0
.ic v(xmacro.xdn1.shift_neg)={vdd} v(xmacro.xdn1.mux_neg)={vdd}
.ic v(xmacro.xdn2.input_b)={start_top} v(xmacro.xdn2.sense)={start_mid}
.ic v(xmacro.xdn2.drive_neg)={start_top} v(xmacro.xdn2.drive_pos)={start_mid}
.ic v(xmacro.xdn2.latch_neg)={vdd} v(xmacro.xdn2.latch_pos)=0
.ic v(xmacro.xdn2.shift_neg)={vdd} v(xmacro.xdn2.mux_neg)={vdd}
.ic v(xmacro.xdn3.input_b)={start_top} v(xmacro.xdn3.sense)={start_mid}
.ic v(xmacro.xdn3.drive_neg)={start_top} v(xmacro.xdn3.drive_pos)={start_mid}
.ic v(xmacro.xdn3.latch_neg)={vdd} v(xmacro.xdn3.latch_pos)=0
.ic v(xmacro.xdn3.shift_neg)={vdd} v(xmacro.xdn3.mux_neg)={vdd}

* Sense-amplifier hold latches at 0
.ic v(xmacro.dout_t0)={start_mid} v(xmacro.xarray.xbit0.xsense.dout_b)={start_top}
.ic v(xmacro.dout_t1)={start_mid} v(xmacro.xarray.xbit1.xsense.dout_b)={start_top}
.ic v(xmacro.dout_t2)={start_mid} v(xmacro.xarray.xbit2.xsense.dout_b)={start_top}
.ic v(xmacro.dout_t3)={start_mid} v(xmacro.xarray.xbit3.xsense.dout_b)={start_top}

* Array cells holding 0
.ic v(xmacro.xarray.xbit0.xcell0_0.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_0.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_1.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_1.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_2.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_2.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_3.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_3.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_4.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_4.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_5.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_5.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_6.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_6.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_7.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_7.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_8.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_8.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_9.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_9.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_10.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_10.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_11.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_11.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_12.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_12.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_13.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_13.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_14.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_14.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell0_15.q)={start_mid} v(xmacro.xarray.xbit0.xcell0_15.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_0.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_0.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_1.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_1.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_2.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_2.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_3.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_3.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_4.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_4.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_5.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_5.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_6.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_6.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_7.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_7.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_8.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_8.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_9.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_9.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_10.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_10.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_11.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_11.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_12.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_12.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_13.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_13.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_14.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_14.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell1_15.q)={start_mid} v(xmacro.xarray.xbit0.xcell1_15.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_0.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_0.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_1.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_1.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_2.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_2.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_3.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_3.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_4.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_4.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_5.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_5.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_6.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_6.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_7.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_7.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_8.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_8.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_9.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_9.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_10.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_10.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_11.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_11.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_12.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_12.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_13.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_13.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_14.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_14.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell2_15.q)={start_mid} v(xmacro.xarray.xbit0.xcell2_15.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_0.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_0.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_1.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_1.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_2.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_2.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_3.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_3.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_4.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_4.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_5.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_5.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_6.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_6.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_7.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_7.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_8.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_8.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_9.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_9.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_10.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_10.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_11.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_11.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_12.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_12.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_13.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_13.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_14.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_14.qb)={start_top}
.ic v(xmacro.xarray.xbit0.xcell3_15.q)={start_mid} v(xmacro.xarray.xbit0.xcell3_15.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_0.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_0.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_1.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_1.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_2.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_2.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_3.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_3.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_4.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_4.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_5.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_5.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_6.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_6.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_7.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_7.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_8.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_8.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_9.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_9.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_10.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_10.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_11.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_11.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_12.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_12.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_13.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_13.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_14.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_14.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell0_15.q)={start_mid} v(xmacro.xarray.xbit1.xcell0_15.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_0.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_0.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_1.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_1.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_2.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_2.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_3.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_3.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_4.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_4.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_5.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_5.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_6.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_6.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_7.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_7.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_8.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_8.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_9.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_9.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_10.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_10.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_11.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_11.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_12.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_12.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_13.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_13.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_14.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_14.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell1_15.q)={start_mid} v(xmacro.xarray.xbit1.xcell1_15.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_0.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_0.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_1.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_1.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_2.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_2.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_3.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_3.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_4.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_4.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_5.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_5.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_6.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_6.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_7.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_7.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_8.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_8.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_9.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_9.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_10.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_10.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_11.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_11.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_12.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_12.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_13.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_13.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_14.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_14.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell2_15.q)={start_mid} v(xmacro.xarray.xbit1.xcell2_15.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_0.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_0.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_1.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_1.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_2.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_2.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_3.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_3.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_4.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_4.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_5.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_5.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_6.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_6.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_7.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_7.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_8.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_8.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_9.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_9.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_10.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_10.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_11.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_11.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_12.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_12.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_13.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_13.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_14.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_14.qb)={start_top}
.ic v(xmacro.xarray.xbit1.xcell3_15.q)={start_mid} v(xmacro.xarray.xbit1.xcell3_15.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_0.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_0.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_1.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_1.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_2.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_2.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_3.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_3.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_4.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_4.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_5.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_5.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_6.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_6.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_7.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_7.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_8.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_8.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_9.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_9.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_10.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_10.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_11.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_11.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_12.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_12.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_13.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_13.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_14.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_14.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell0_15.q)={start_mid} v(xmacro.xarray.xbit2.xcell0_15.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_0.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_0.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_1.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_1.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_2.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_2.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_3.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_3.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_4.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_4.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_5.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_5.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_6.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_6.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_7.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_7.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_8.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_8.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_9.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_9.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_10.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_10.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_11.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_11.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_12.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_12.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_13.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_13.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_14.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_14.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell1_15.q)={start_mid} v(xmacro.xarray.xbit2.xcell1_15.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_0.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_0.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_1.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_1.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_2.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_2.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_3.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_3.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_4.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_4.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_5.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_5.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_6.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_6.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_7.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_7.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_8.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_8.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_9.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_9.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_10.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_10.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_11.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_11.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_12.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_12.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_13.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_13.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_14.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_14.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell2_15.q)={start_mid} v(xmacro.xarray.xbit2.xcell2_15.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_0.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_0.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_1.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_1.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_2.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_2.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_3.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_3.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_4.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_4.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_5.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_5.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_6.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_6.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_7.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_7.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_8.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_8.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_9.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_9.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_10.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_10.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_11.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_11.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_12.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_12.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_13.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_13.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_14.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_14.qb)={start_top}
.ic v(xmacro.xarray.xbit2.xcell3_15.q)={start_mid} v(xmacro.xarray.xbit2.xcell3_15.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_0.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_0.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_1.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_1.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_2.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_2.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_3.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_3.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_4.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_4.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_5.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_5.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_6.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_6.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_7.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_7.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_8.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_8.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_9.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_9.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_10.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_10.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_11.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_11.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_12.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_12.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_13.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_13.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_14.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_14.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell0_15.q)={start_mid} v(xmacro.xarray.xbit3.xcell0_15.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_0.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_0.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_1.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_1.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_2.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_2.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_3.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_3.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_4.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_4.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_5.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_5.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_6.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_6.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_7.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_7.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_8.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_8.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_9.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_9.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_10.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_10.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_11.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_11.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_12.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_12.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_13.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_13.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_14.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_14.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell1_15.q)={start_mid} v(xmacro.xarray.xbit3.xcell1_15.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_0.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_0.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_1.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_1.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_2.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_2.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_3.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_3.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_4.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_4.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_5.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_5.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_6.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_6.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_7.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_7.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_8.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_8.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_9.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_9.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_10.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_10.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_11.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_11.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_12.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_12.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_13.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_13.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_14.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_14.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell2_15.q)={start_mid} v(xmacro.xarray.xbit3.xcell2_15.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_0.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_0.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_1.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_1.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_2.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_2.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_3.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_3.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_4.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_4.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_5.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_5.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_6.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_6.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_7.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_7.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_8.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_8.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_9.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_9.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_10.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_10.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_11.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_11.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_12.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_12.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_13.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_13.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_14.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_14.qb)={start_top}
.ic v(xmacro.xarray.xbit3.xcell3_15.q)={start_mid} v(xmacro.xarray.xbit3.xcell3_15.qb)={start_top}
