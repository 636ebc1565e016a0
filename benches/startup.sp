StackSRAM start-up testbench

.include $ROOT/benches/fixture.spice
.option klu bypass=1

* Supplies ramped from zero together over 200 ns
* Stacked for flat = 0, flat for flat = 1; the mid-rail comes from the regulator
* model, 100 ohm with 20 mV peak-to-peak at 5 MHz when stacked
Vvdd vdd 0 pwl(0 0 200n {vdd})
Vvss vss 0 0
Vtop vtop 0 pwl(0 0 200n {vtop - flat * (vtop - vdd)})
Vreg vreg_dc 0 pwl(0 0 200n {vdd * (1 - flat)})
Vripple vreg vreg_dc sin(0 {0.01 * (1 - flat)} 5meg)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/startup.vec")

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(xmacro.stk) v(xmacro.stk_t) v(vmid) v(vreg)
tran 1n 380n uic
write startup.raw
meas tran stk_settled find v(xmacro.stk) at=300n
meas tran stk_t_settled find v(xmacro.stk_t) at=300n
.endc
.end
