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
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(vmid) v(vreg) v(vtop)
save v(xmacro.snd) v(xmacro.rel) v(xmacro.sel) v(xmacro.snd_t) v(xmacro.rel_t) v(xmacro.sel_t)
tran 1n 380n uic
write startup.raw

* Check every mode select at its level once the rails have settled
* Each select starts far from every level, in case a measure is lost.
foreach name snd_at rel_at sel_at snd_t_at rel_t_at sel_t_at
  let $name = 10
end
meas tran snd_at find v(xmacro.snd) at=300n
meas tran rel_at find v(xmacro.rel) at=300n
meas tran sel_at find v(xmacro.sel) at=300n
meas tran snd_t_at find v(xmacro.snd_t) at=300n
meas tran rel_t_at find v(xmacro.rel_t) at=300n
meas tran sel_t_at find v(xmacro.sel_t) at=300n
meas tran vdd_at find v(vdd) at=300n
meas tran vmid_at find v(vmid) at=300n
meas tran vtop_at find v(vtop) at=300n
let stacked = vmid_at gt 0.5 * vdd_at
let bottom_level = vdd_at * stacked
let top_level = vmid_at + (vtop_at - vmid_at) * stacked
let select_errors = 0
let select_errors = select_errors + (abs(snd_at - bottom_level) gt 0.3 * vdd_at)
let select_errors = select_errors + (abs(rel_at - bottom_level) gt 0.3 * vdd_at)
let select_errors = select_errors + (abs(sel_at - bottom_level) gt 0.3 * vdd_at)
let select_errors = select_errors + (abs(snd_t_at - top_level) gt 0.3 * vdd_at)
let select_errors = select_errors + (abs(rel_t_at - top_level) gt 0.3 * vdd_at)
let select_errors = select_errors + (abs(sel_t_at - top_level) gt 0.3 * vdd_at)
print select_errors
.endc
.end
