StackSRAM checkerboard testbench

.include $ROOT/benches/fixture.spice
.option klu bypass=1

* Start every latch in the selected state
.param start_flat={flat}
.include $ROOT/benches/initial_state.spice

* Supplies, stacked for flat = 0 and flat for flat = 1
* The mid-rail comes from the regulator model: 100 ohm with 20 mV peak-to-peak at
* 5 MHz when stacked, 0 V when flat
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vtop - flat * (vtop - vdd)}
Vreg vreg 0 sin({vdd * (1 - flat)} {0.01 * (1 - flat)} 5meg)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/checker.vec")

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(vmid) v(vreg)
save v(vtop) v(xmacro.xarray.sae)
save v(xmacro.xarray.xbit0.bl0) v(xmacro.xarray.xbit0.blb0) v(xmacro.xarray.xbit0.bl1) v(xmacro.xarray.xbit0.blb1) v(xmacro.xarray.xbit0.bl2) v(xmacro.xarray.xbit0.blb2) v(xmacro.xarray.xbit0.bl3) v(xmacro.xarray.xbit0.blb3)
save v(xmacro.xarray.xbit1.bl0) v(xmacro.xarray.xbit1.blb0) v(xmacro.xarray.xbit1.bl1) v(xmacro.xarray.xbit1.blb1) v(xmacro.xarray.xbit1.bl2) v(xmacro.xarray.xbit1.blb2) v(xmacro.xarray.xbit1.bl3) v(xmacro.xarray.xbit1.blb3)
save v(xmacro.xarray.xbit2.bl0) v(xmacro.xarray.xbit2.blb0) v(xmacro.xarray.xbit2.bl1) v(xmacro.xarray.xbit2.blb1) v(xmacro.xarray.xbit2.bl2) v(xmacro.xarray.xbit2.blb2) v(xmacro.xarray.xbit2.bl3) v(xmacro.xarray.xbit2.blb3)
save v(xmacro.xarray.xbit3.bl0) v(xmacro.xarray.xbit3.blb0) v(xmacro.xarray.xbit3.bl1) v(xmacro.xarray.xbit3.blb1) v(xmacro.xarray.xbit3.bl2) v(xmacro.xarray.xbit3.blb2) v(xmacro.xarray.xbit3.bl3) v(xmacro.xarray.xbit3.blb3)
tran 1n 680n
write checker.raw
.endc
.end
