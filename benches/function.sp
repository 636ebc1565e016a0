StackSRAM function testbench

.include $ROOT/benches/fixture.spice
.option klu bypass=1

* Start every latch in the stacked state
.param start_flat=0
.include $ROOT/benches/initial_state.spice

* Supplies, stacked
* The mid-rail comes from the regulator model: 100 ohm with 20 mV peak-to-peak at 5 MHz
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vtop}
Vreg vreg 0 sin({vdd} 10m 5meg)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/function.vec")

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(vmid) v(vreg)
tran 1n 680n
write function.raw
.endc
.end
