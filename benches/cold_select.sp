StackSRAM control-path terminal-voltage testbench, cold, fine step

.include $ROOT/benches/control.spice

* Run without device bypass, with gear integration
* With bypass, gmin stepping at -40 C and 1.80 V can end in a false operating point.
* The trapezoidal rule read the enable delay's kick 1.1 mV higher at 2.5 ps than at
* 1.25 ps, gear within 0.5 mV.
.option klu method=gear

* Start every latch in the stacked state
.param start_flat=0
.include $ROOT/benches/initial_state_control.spice

* Supplies, stacked
* The regulator model's ripple is turned half a period, so that its trough,
* where vtop - vmid is widest, falls at 50 ns, within the first read.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vtop}
Vreg vreg 0 sin({vdd} 10m 5meg 0 0 180)
Rreg vreg vmid 100

* Nodes of the decoder and the act gate only, for a raw file of about 50 MB
.include $ROOT/benches/cold_select_saves.spice

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/cold_select.vec")

.control
* Cap the step at 2.5 ps
* At 2 ps and 1 ps the step collapses where a register output's ramp starts during
* the act crossing's flip.
tran 1n 100n 0 2.5p
write cold_select.raw
.endc
.end
