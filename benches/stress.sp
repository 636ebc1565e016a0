StackSRAM terminal-voltage testbench

.include $ROOT/benches/fixture.spice
.option klu bypass=1

* Start every latch in the stacked state
.param start_flat=0
.include $ROOT/benches/initial_state.spice

* Supplies with both mode changes
* Stacked to flat from 150 ns to 650 ns with the clock held high after a write, and
* back from 950 ns to 1450 ns with the clock held low; the rails move together, so
* vtop - vmid stays at VDD. The mid-rail comes from the regulator model, 100 ohm
* with 20 mV peak-to-peak at 5 MHz.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 pwl(0 {vtop} 150n {vtop} 650n {vdd} 950n {vdd} 1450n {vtop})
Vreg vreg_dc 0 pwl(0 {vdd} 150n {vdd} 650n 0 950n 0 1450n {vdd})
Vripple vreg vreg_dc sin(0 10m 5meg)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/stress.vec")

.control
tran 1n 1640n
write stress.raw
.endc
.end
