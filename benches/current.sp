StackSRAM top-rail current testbench

.include $ROOT/benches/fixture.spice
.option klu

* Start every latch in the stacked state
.param start_flat=0
.include $ROOT/benches/initial_state.spice

* Supplies, stacked, regulator model on the mid-rail
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vtop}
Vreg vreg 0 sin({vdd} 10m 5meg)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/current.vec")

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(vmid) v(vreg) i(vtop)
tran 1n 260n
write current.raw

* Mean over the ten cycles from the edge at 60 ns
meas tran top_rail avg i(vtop) from=60n to=260n
let top_rail_ua = -top_rail * 1e6
echo "top_rail_ua = $&top_rail_ua"
.endc
.end
