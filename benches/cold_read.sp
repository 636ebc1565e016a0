StackSRAM stacked read terminal-voltage testbench

.include $ROOT/benches/fixture.spice

* Run without device bypass
* With bypass, gmin stepping at -40 C and 1.80 V with typical or fast devices
* ends in a false operating point, with the bottom-domain pins at mid-supply.
.option klu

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
.model pattern d_source(input_file="$ROOT/build/vectors/cold_read.vec")

.control
* Cap the step at 100 ps
* Peaks of a few tens of picoseconds still read several millivolts low at this
* step. The control path's are taken at 2.5 ps by the cold select testbench.
tran 1n 100n 0 100p
write cold_read.raw
.endc
.end
