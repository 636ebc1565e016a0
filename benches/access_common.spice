* Read access measurement

.include $ROOT/benches/fixture.spice

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/access.vec")

.control
tran 1n 122n
write access.raw v(vmid) v(vreg)
let bottom = v(vdd)[0] / 2
let top = v(vmid)[0] + (v(vtop)[0] - v(vmid)[0]) / 2

* Clock to act, at the read edge of 80 ns
meas tran clk_80 when v(clk)=$&bottom rise=1 td=79n
meas tran act_80 when v(xmacro.act)=$&bottom rise=1 td=79n
let clock_to_act_ns = (act_80 - clk_80) * 1e9
echo "clock_to_act_ns = $&clock_to_act_ns"

* Access of each bit on the reads at 80 ns and 100 ns, both edges
meas tran clk_100 when v(clk)=$&bottom rise=1 td=99n
meas tran d0_80 when v(dout0)=$&bottom cross=1 td=80n
meas tran d1_80 when v(dout1)=$&bottom cross=1 td=80n
meas tran d2_80 when v(dout2)=$&bottom cross=1 td=80n
meas tran d3_80 when v(dout3)=$&bottom cross=1 td=80n
meas tran d0_100 when v(dout0)=$&bottom cross=1 td=100n
meas tran d1_100 when v(dout1)=$&bottom cross=1 td=100n
meas tran d2_100 when v(dout2)=$&bottom cross=1 td=100n
meas tran d3_100 when v(dout3)=$&bottom cross=1 td=100n
let access_80 = max(max(d0_80, d1_80), max(d2_80, d3_80)) - clk_80
let access_100 = max(max(d0_100, d1_100), max(d2_100, d3_100)) - clk_100
let access_ns = max(access_80, access_100) * 1e9
echo "access_ns = $&access_ns"

* Bitline differential at sense enable, selected columns 2 and 1
meas tran sae_80 when v(xmacro.xarray.sae)=$&top rise=1 td=80n
meas tran sae_100 when v(xmacro.xarray.sae)=$&top rise=1 td=100n
let split0_2 = v(xmacro.xarray.xbit0.bl2) - v(xmacro.xarray.xbit0.blb2)
meas tran b0_80 find split0_2 at=$&sae_80
let split1_2 = v(xmacro.xarray.xbit1.bl2) - v(xmacro.xarray.xbit1.blb2)
meas tran b1_80 find split1_2 at=$&sae_80
let split2_2 = v(xmacro.xarray.xbit2.bl2) - v(xmacro.xarray.xbit2.blb2)
meas tran b2_80 find split2_2 at=$&sae_80
let split3_2 = v(xmacro.xarray.xbit3.bl2) - v(xmacro.xarray.xbit3.blb2)
meas tran b3_80 find split3_2 at=$&sae_80
let split0_1 = v(xmacro.xarray.xbit0.bl1) - v(xmacro.xarray.xbit0.blb1)
meas tran b0_100 find split0_1 at=$&sae_100
let split1_1 = v(xmacro.xarray.xbit1.bl1) - v(xmacro.xarray.xbit1.blb1)
meas tran b1_100 find split1_1 at=$&sae_100
let split2_1 = v(xmacro.xarray.xbit2.bl1) - v(xmacro.xarray.xbit2.blb1)
meas tran b2_100 find split2_1 at=$&sae_100
let split3_1 = v(xmacro.xarray.xbit3.bl1) - v(xmacro.xarray.xbit3.blb1)
meas tran b3_100 find split3_1 at=$&sae_100
let split_80 = min(min(abs(b0_80), abs(b1_80)), min(abs(b2_80), abs(b3_80)))
let split_100 = min(min(abs(b0_100), abs(b1_100)), min(abs(b2_100), abs(b3_100)))
let bitline_mv = min(split_80, split_100) * 1e3
echo "bitline_mv = $&bitline_mv"

* Enable margin: wordline enable against the last static crossing, write at 40 ns and read at 80 ns
meas tran en_40 when v(xmacro.xarray.en_d)=$&top rise=1 td=40n
meas tran en_80 when v(xmacro.xarray.en_d)=$&top rise=1 td=80n
meas tran r0_40 when v(xmacro.row_t0)=$&top cross=1 td=40n
meas tran r1_40 when v(xmacro.row_t1)=$&top cross=1 td=40n
meas tran r2_40 when v(xmacro.row_t2)=$&top cross=1 td=40n
meas tran r3_40 when v(xmacro.row_t3)=$&top cross=1 td=40n
meas tran c0_40 when v(xmacro.col_t0)=$&top cross=1 td=40n
meas tran c1_40 when v(xmacro.col_t1)=$&top cross=1 td=40n
meas tran i0_40 when v(xmacro.din_t0)=$&top cross=1 td=40n
meas tran i1_40 when v(xmacro.din_t1)=$&top cross=1 td=40n
meas tran i2_40 when v(xmacro.din_t2)=$&top cross=1 td=40n
meas tran i3_40 when v(xmacro.din_t3)=$&top cross=1 td=40n
meas tran r0_80 when v(xmacro.row_t0)=$&top cross=1 td=80n
meas tran r1_80 when v(xmacro.row_t1)=$&top cross=1 td=80n
meas tran r2_80 when v(xmacro.row_t2)=$&top cross=1 td=80n
meas tran r3_80 when v(xmacro.row_t3)=$&top cross=1 td=80n
meas tran c0_80 when v(xmacro.col_t0)=$&top cross=1 td=80n
meas tran c1_80 when v(xmacro.col_t1)=$&top cross=1 td=80n
meas tran w_60 when v(xmacro.wr_t)=$&top cross=1 td=60n
meas tran en_60 when v(xmacro.xarray.en_d)=$&top rise=1 td=60n
let last_40 = max(max(max(r0_40, r1_40), max(r2_40, r3_40)), max(max(c0_40, c1_40), max(max(i0_40, i1_40), max(i2_40, i3_40))))
let last_80 = max(max(max(r0_80, r1_80), max(r2_80, r3_80)), max(c0_80, c1_80))
let enable_margin_ns = min(min(en_40 - last_40, en_80 - last_80), en_60 - w_60) * 1e9
echo "enable_margin_ns = $&enable_margin_ns"
.endc
