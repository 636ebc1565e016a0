StackSRAM mid-rail ripple testbench

.include $ROOT/benches/fixture.spice
.option klu bypass=1

* Start every latch in the stacked state
.param start_flat=0
.include $ROOT/benches/initial_state.spice

* Supplies, stacked
* The regulator model is clean until 160 ns, then carries 100 mV peak-to-peak
* at 5 MHz on the mid-rail, so the ten reads from 160 ns to 340 ns step
* through one ripple period. d_cosim does not survive a reset, so both parts
* share one transient.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vtop vtop 0 {vtop}
Vreg vreg_dc 0 {vdd}
Vripple vreg vreg_dc sin(0 50m 5meg 160n)
Rreg vreg vmid 100

* Pattern
apattern [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d] pattern
.model pattern d_source(input_file="$ROOT/build/vectors/ripple.vec")

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(clk) v(vmid) v(vreg)
tran 1n 362n
write ripple.raw
let bottom = v(vdd)[0] / 2

* Slowest access of every bit on the clean reads from 80 ns to 140 ns, two of
* each word, so every output bit is timed rising and falling
* A measure that fails keeps the 1 s set before it, so the figure cannot pass quietly.
let clean = 0
let edge = 80e-9
while edge < 150e-9
  let from = edge - 1e-9
  let clk_at = 1
  let d0 = 1
  let d1 = 1
  let d2 = 1
  let d3 = 1
  meas tran clk_at when v(clk)=$&bottom rise=1 td=$&from
  meas tran d0 when v(dout0)=$&bottom cross=1 td=$&edge
  meas tran d1 when v(dout1)=$&bottom cross=1 td=$&edge
  meas tran d2 when v(dout2)=$&bottom cross=1 td=$&edge
  meas tran d3 when v(dout3)=$&bottom cross=1 td=$&edge
  let clean = max(clean, max(max(d0, d1), max(d2, d3)) - clk_at)
  let edge = edge + 20e-9
end

* Largest departure from it over the ripple period, either way
let rippled = 0
let departure = 0
while edge < 350e-9
  let from = edge - 1e-9
  let clk_at = 1
  let d0 = 1
  let d1 = 1
  let d2 = 1
  let d3 = 1
  meas tran clk_at when v(clk)=$&bottom rise=1 td=$&from
  meas tran d0 when v(dout0)=$&bottom cross=1 td=$&edge
  meas tran d1 when v(dout1)=$&bottom cross=1 td=$&edge
  meas tran d2 when v(dout2)=$&bottom cross=1 td=$&edge
  meas tran d3 when v(dout3)=$&bottom cross=1 td=$&edge
  let access = max(max(d0, d1), max(d2, d3)) - clk_at
  let rippled = max(rippled, access)
  let departure = max(departure, abs(access - clean))
  let edge = edge + 20e-9
end
let clean_ns = clean * 1e9
let rippled_ns = rippled * 1e9
let access_change_pct = departure / clean * 100
echo "clean_ns = $&clean_ns"
echo "rippled_ns = $&rippled_ns"
echo "access_change_pct = $&access_change_pct"
.endc
.end
