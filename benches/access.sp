StackSRAM read access testbench

.include $ROOT/benches/access_common.spice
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
.end
