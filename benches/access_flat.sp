StackSRAM flat read access testbench

.include $ROOT/benches/access_common.spice
.option klu bypass=1

* Start every latch in the flat state
.param start_flat=1
.include $ROOT/benches/initial_state.spice

* Supplies, flat
* The regulator holds the mid-rail at 0 V through its 100 ohm, and the top rail is VDD
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vdd}
Vreg vreg 0 0
Rreg vreg vmid 100
.end
