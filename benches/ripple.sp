StackSRAM mid-rail ripple testbench

.include $ROOT/benches/fixture.spice
.option klu bypass=1

* Supplies, stacked
* The regulator model carries ripple_pp peak-to-peak at 5 MHz on the mid-rail;
* the first run has 100 mV, the second none.
.param ripple_pp = 0.1
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vtop}
Vreg vreg 0 sin({vdd} {ripple_pp / 2} 5meg)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/ripple.vec")

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk)
let pass = 0
while pass < 2
  tran 1n 262n
  let bottom = v(vdd)[0] / 2
  let slowest = 0

  * Access of every bit on the nine reads that toggle it, edges at 80 ns to 240 ns
  let edge = 80e-9
  while edge < 250e-9
    let from = edge - 1e-9
    meas tran clk_at when v(clk)=$&bottom rise=1 td=$&from
    meas tran d0 when v(dout0)=$&bottom cross=1 td=$&edge
    meas tran d1 when v(dout1)=$&bottom cross=1 td=$&edge
    meas tran d2 when v(dout2)=$&bottom cross=1 td=$&edge
    meas tran d3 when v(dout3)=$&bottom cross=1 td=$&edge
    compose data values $&d0 $&d1 $&d2 $&d3
    let access = vecmax(data) - clk_at
    if access > slowest
      let slowest = access
    end
    let edge = edge + 20e-9
  end
  if pass = 0
    set rippled = "$&slowest"
  else
    set clean = "$&slowest"
  end
  alterparam ripple_pp = 0
  reset
  let pass = pass + 1
end
let rippled_ns = $rippled * 1e9
let clean_ns = $clean * 1e9
let access_change_pct = ($rippled - $clean) / $clean * 100
echo "rippled_ns = $&rippled_ns"
echo "clean_ns = $&clean_ns"
echo "access_change_pct = $&access_change_pct"
rusage cputime
.endc
.end
