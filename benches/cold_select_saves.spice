* Saved nodes of cold_select.sp
* Written by python3 -m stacksram.saves benches/cold_select.sp benches/cold_select_saves.spice xmacro.xarray.xdecode xmacro.xctrl.xact --cells cells/act_gate.spice cells/bitcell.spice cells/col_mux.spice cells/decap.spice cells/ls_dn.spice cells/ls_up.spice cells/mode_detect.spice cells/precharge.spice cells/replica.spice cells/row_decoder.spice cells/sense_amp.spice cells/write_driver.spice; do not edit by hand.

* Every terminal of the MOS under xmacro.xarray.xdecode, xmacro.xctrl.xact
.save v(ce)
.save v(clk)
.save v(vdd)
.save v(vmid)
.save v(vss)
.save v(vtop)
.save v(xmacro.act)
.save v(xmacro.act_t)
.save v(xmacro.col_t0)
.save v(xmacro.col_t1)
.save v(xmacro.row_t0)
.save v(xmacro.row_t1)
.save v(xmacro.row_t2)
.save v(xmacro.row_t3)
.save v(xmacro.xarray.cs0)
.save v(xmacro.xarray.cs0_b)
.save v(xmacro.xarray.cs1)
.save v(xmacro.xarray.cs1_b)
.save v(xmacro.xarray.cs2)
.save v(xmacro.xarray.cs2_b)
.save v(xmacro.xarray.cs3)
.save v(xmacro.xarray.cs3_b)
.save v(xmacro.xarray.done)
.save v(xmacro.xarray.en_d)
.save v(xmacro.xarray.pch_b)
.save v(xmacro.xarray.wl0)
.save v(xmacro.xarray.wl1)
.save v(xmacro.xarray.wl10)
.save v(xmacro.xarray.wl11)
.save v(xmacro.xarray.wl12)
.save v(xmacro.xarray.wl13)
.save v(xmacro.xarray.wl14)
.save v(xmacro.xarray.wl15)
.save v(xmacro.xarray.wl2)
.save v(xmacro.xarray.wl3)
.save v(xmacro.xarray.wl4)
.save v(xmacro.xarray.wl5)
.save v(xmacro.xarray.wl6)
.save v(xmacro.xarray.wl7)
.save v(xmacro.xarray.wl8)
.save v(xmacro.xarray.wl9)
.save v(xmacro.xarray.wle)
.save v(xmacro.xarray.xdecode.act_b)
.save v(xmacro.xarray.xdecode.c0)
.save v(xmacro.xarray.xdecode.c0_b)
.save v(xmacro.xarray.xdecode.c1)
.save v(xmacro.xarray.xdecode.c1_b)
.save v(xmacro.xarray.xdecode.d1)
.save v(xmacro.xarray.xdecode.d2)
.save v(xmacro.xarray.xdecode.d3)
.save v(xmacro.xarray.xdecode.d4)
.save v(xmacro.xarray.xdecode.d5)
.save v(xmacro.xarray.xdecode.d6)
.save v(xmacro.xarray.xdecode.d7)
.save v(xmacro.xarray.xdecode.d8)
.save v(xmacro.xarray.xdecode.done_b)
.save v(xmacro.xarray.xdecode.en_b)
.save v(xmacro.xarray.xdecode.pa0)
.save v(xmacro.xarray.xdecode.pa0_b)
.save v(xmacro.xarray.xdecode.pa1)
.save v(xmacro.xarray.xdecode.pa1_b)
.save v(xmacro.xarray.xdecode.pa2)
.save v(xmacro.xarray.xdecode.pa2_b)
.save v(xmacro.xarray.xdecode.pa3)
.save v(xmacro.xarray.xdecode.pa3_b)
.save v(xmacro.xarray.xdecode.pb0)
.save v(xmacro.xarray.xdecode.pb0_b)
.save v(xmacro.xarray.xdecode.pb1)
.save v(xmacro.xarray.xdecode.pb1_b)
.save v(xmacro.xarray.xdecode.pb2)
.save v(xmacro.xarray.xdecode.pb2_b)
.save v(xmacro.xarray.xdecode.pb3)
.save v(xmacro.xarray.xdecode.pb3_b)
.save v(xmacro.xarray.xdecode.r0)
.save v(xmacro.xarray.xdecode.r0_b)
.save v(xmacro.xarray.xdecode.r1)
.save v(xmacro.xarray.xdecode.r1_b)
.save v(xmacro.xarray.xdecode.r2)
.save v(xmacro.xarray.xdecode.r2_b)
.save v(xmacro.xarray.xdecode.r3)
.save v(xmacro.xarray.xdecode.r3_b)
.save v(xmacro.xarray.xdecode.w0_b)
.save v(xmacro.xarray.xdecode.w10_b)
.save v(xmacro.xarray.xdecode.w11_b)
.save v(xmacro.xarray.xdecode.w12_b)
.save v(xmacro.xarray.xdecode.w13_b)
.save v(xmacro.xarray.xdecode.w14_b)
.save v(xmacro.xarray.xdecode.w15_b)
.save v(xmacro.xarray.xdecode.w1_b)
.save v(xmacro.xarray.xdecode.w2_b)
.save v(xmacro.xarray.xdecode.w3_b)
.save v(xmacro.xarray.xdecode.w4_b)
.save v(xmacro.xarray.xdecode.w5_b)
.save v(xmacro.xarray.xdecode.w6_b)
.save v(xmacro.xarray.xdecode.w7_b)
.save v(xmacro.xarray.xdecode.w8_b)
.save v(xmacro.xarray.xdecode.w9_b)
.save v(xmacro.xarray.xdecode.wle_b)
.save v(xmacro.xarray.xdecode.xcs0_b.mid)
.save v(xmacro.xarray.xdecode.xcs1_b.mid)
.save v(xmacro.xarray.xdecode.xcs2_b.mid)
.save v(xmacro.xarray.xdecode.xcs3_b.mid)
.save v(xmacro.xarray.xdecode.xen_b.mid)
.save v(xmacro.xarray.xdecode.xpa0_b.mid1)
.save v(xmacro.xarray.xdecode.xpa0_b.mid2)
.save v(xmacro.xarray.xdecode.xpa1_b.mid1)
.save v(xmacro.xarray.xdecode.xpa1_b.mid2)
.save v(xmacro.xarray.xdecode.xpa2_b.mid1)
.save v(xmacro.xarray.xdecode.xpa2_b.mid2)
.save v(xmacro.xarray.xdecode.xpa3_b.mid1)
.save v(xmacro.xarray.xdecode.xpa3_b.mid2)
.save v(xmacro.xarray.xdecode.xpb0_b.mid)
.save v(xmacro.xarray.xdecode.xpb1_b.mid)
.save v(xmacro.xarray.xdecode.xpb2_b.mid)
.save v(xmacro.xarray.xdecode.xpb3_b.mid)
.save v(xmacro.xarray.xdecode.xw0_b.mid)
.save v(xmacro.xarray.xdecode.xw10_b.mid)
.save v(xmacro.xarray.xdecode.xw11_b.mid)
.save v(xmacro.xarray.xdecode.xw12_b.mid)
.save v(xmacro.xarray.xdecode.xw13_b.mid)
.save v(xmacro.xarray.xdecode.xw14_b.mid)
.save v(xmacro.xarray.xdecode.xw15_b.mid)
.save v(xmacro.xarray.xdecode.xw1_b.mid)
.save v(xmacro.xarray.xdecode.xw2_b.mid)
.save v(xmacro.xarray.xdecode.xw3_b.mid)
.save v(xmacro.xarray.xdecode.xw4_b.mid)
.save v(xmacro.xarray.xdecode.xw5_b.mid)
.save v(xmacro.xarray.xdecode.xw6_b.mid)
.save v(xmacro.xarray.xdecode.xw7_b.mid)
.save v(xmacro.xarray.xdecode.xw8_b.mid)
.save v(xmacro.xarray.xdecode.xw9_b.mid)
.save v(xmacro.xarray.xdecode.xwle_b.mid)
.save v(xmacro.xctrl.xact.act_b)
.save v(xmacro.xctrl.xact.ce_b)
.save v(xmacro.xctrl.xact.clk_b)
.save v(xmacro.xctrl.xact.en)
.save v(xmacro.xctrl.xact.en_b)
.save v(xmacro.xctrl.xact.gclk)
.save v(xmacro.xctrl.xact.gclk_b)
.save v(xmacro.xctrl.xact.hold)
.save v(xmacro.xctrl.xact.live)
.save v(xmacro.xctrl.xact.live_b)
.save v(xmacro.xctrl.xact.s1)
.save v(xmacro.xctrl.xact.s2)
.save v(xmacro.xctrl.xact.s3)
.save v(xmacro.xctrl.xact.xact_b.mid)
.save v(xmacro.xctrl.xact.xgclk_b.mid)
.save v(xmacro.xctrl.xact.xs1.n)
.save v(xmacro.xctrl.xact.xs2.p)
.save v(xmacro.xctrl.xact.xs3.n)
