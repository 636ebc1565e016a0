* Defined starting state of the macro testbenches

* The operating point alone can settle on a false solution (at sf it once put
* vmid near 3.1 V), so every latch starts in the state that the testbench's
* mode and a cleared controller give. start_flat is 0 for stacked and 1 for flat.
.param start_mid = {vdd * (1 - start_flat)}
.param start_top = {vtop - start_flat * (vtop - vdd)}

* Mode detector
.ic v(xmacro.xmode.flat)={vdd * start_flat} v(xmacro.xmode.stacked)={start_top * (1 - start_flat)}

* Up crossings, every input low
.ic v(xmacro.xup_act.latch_neg)={start_top} v(xmacro.xup_act.latch_pos)={start_mid}
.ic v(xmacro.xup_row0.latch_neg)={start_top} v(xmacro.xup_row0.latch_pos)={start_mid}
.ic v(xmacro.xup_row1.latch_neg)={start_top} v(xmacro.xup_row1.latch_pos)={start_mid}
.ic v(xmacro.xup_row2.latch_neg)={start_top} v(xmacro.xup_row2.latch_pos)={start_mid}
.ic v(xmacro.xup_row3.latch_neg)={start_top} v(xmacro.xup_row3.latch_pos)={start_mid}
.ic v(xmacro.xup_col0.latch_neg)={start_top} v(xmacro.xup_col0.latch_pos)={start_mid}
.ic v(xmacro.xup_col1.latch_neg)={start_top} v(xmacro.xup_col1.latch_pos)={start_mid}
.ic v(xmacro.xup_din0.latch_neg)={start_top} v(xmacro.xup_din0.latch_pos)={start_mid}
.ic v(xmacro.xup_din1.latch_neg)={start_top} v(xmacro.xup_din1.latch_pos)={start_mid}
.ic v(xmacro.xup_din2.latch_neg)={start_top} v(xmacro.xup_din2.latch_pos)={start_mid}
.ic v(xmacro.xup_din3.latch_neg)={start_top} v(xmacro.xup_din3.latch_pos)={start_mid}
.ic v(xmacro.xup_wr.latch_neg)={start_top} v(xmacro.xup_wr.latch_pos)={start_mid}

* Down crossings, every sense amplifier holding 0
.ic v(xmacro.xdn0.latch_neg)={vdd} v(xmacro.xdn0.latch_pos)=0
.ic v(xmacro.xdn1.latch_neg)={vdd} v(xmacro.xdn1.latch_pos)=0
.ic v(xmacro.xdn2.latch_neg)={vdd} v(xmacro.xdn2.latch_pos)=0
.ic v(xmacro.xdn3.latch_neg)={vdd} v(xmacro.xdn3.latch_pos)=0

* Sense-amplifier hold latches at 0
.ic v(xmacro.dout_t0)={start_mid} v(xmacro.xarray.xbit0.xsense.dout_b)={start_top}
.ic v(xmacro.dout_t1)={start_mid} v(xmacro.xarray.xbit1.xsense.dout_b)={start_top}
.ic v(xmacro.dout_t2)={start_mid} v(xmacro.xarray.xbit2.xsense.dout_b)={start_top}
.ic v(xmacro.dout_t3)={start_mid} v(xmacro.xarray.xbit3.xsense.dout_b)={start_top}

* Replica cells holding 0 on the replica bit line, as its refresh leaves them
.ic v(xmacro.xarray.xreplica.xon0.q)={start_mid} v(xmacro.xarray.xreplica.xon0.qb)={start_top}
.ic v(xmacro.xarray.xreplica.xon1.q)={start_mid} v(xmacro.xarray.xreplica.xon1.qb)={start_top}
.ic v(xmacro.xarray.xreplica.xon2.q)={start_mid} v(xmacro.xarray.xreplica.xon2.qb)={start_top}
.ic v(xmacro.xarray.xreplica.xon3.q)={start_mid} v(xmacro.xarray.xreplica.xon3.qb)={start_top}
