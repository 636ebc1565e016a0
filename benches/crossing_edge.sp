* Crossing cells against the input transition

.csparam half = {vdd/2}
.csparam low = {0.1*vdd}
.csparam high = {0.9*vdd}
.csparam stop = {5n + 24*edge + 20n}
.csparam high_at = {5n + 12*edge + 9n}
.csparam low_at = {5n + 24*edge + 19.5n}
.option method=gear

* Drive the rails, stacked throughout
* vmid stands 10 mV high and vtop - vmid is VDD + 30 mV, the edges of the
* specification's ranges that give the shields most stress.
Vdd vdd 0 {vdd}
Vtop vtop 0 {vtop+0.04}
Vreg regulator 0 {vdd+0.01}
Vripple ripple regulator sin(0 10m 5meg)
Rreg ripple vmid 100
XCmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop vtop vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Detect the mode and load the selects
Xdetect snd snd_b rel rel_b sel sel_b snd_t snd_tb rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop mode_detect
Cw_snd snd 0 20f
Cw_snd_b snd_b 0 20f
Cw_rel rel 0 20f
Cw_rel_b rel_b 0 20f
Cw_sel sel 0 20f
Cw_sel_b sel_b 0 20f
Cw_snd_t snd_t 0 20f
Cw_snd_tb snd_tb 0 20f
Cw_rel_t rel_t 0 20f
Cw_rel_tb rel_tb 0 20f
Cw_sel_t sel_t 0 20f
Cw_sel_tb sel_tb 0 20f

* Drive each cell input through a kit buffer and a slow RC
* The edge parameter is the 10-90 % transition wanted at the cell input. A
* resistor from the buffer with a capacitor to the input's own rail sets it,
* 2.2 RC from 10 % to 90 %. At the smallest value the resistor and the cell's own
* input set the edge, about 0.11 ns.
.param rslow = 10k
.param cslow = {max(edge / (2.2 * rslow), 1e-18)}

* Up crossing, rising at 5 ns and falling after the input has settled
Vup_pattern up_source 0 pwl(0 0 5n 0 5.1n {vdd} {5n + 12 * edge + 10n} {vdd} {5.1n + 12 * edge + 10n} 0)
Xup_driver up_source 0 0 vdd vdd up_buffer sky130_fd_sc_hd__buf_2
Rup_slow up_buffer up_in {rslow}
Cup_slow up_in 0 {cslow}
Xup up_in up_out snd snd_b rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop ls_up
Xup_load up_out vmid vmid vtop vtop up_next sky130_fd_sc_hd__inv_2
Cw_up_out up_out 0 15f

* Down crossing, the same pattern in the top domain
Vdn_pattern dn_pattern 0 pwl(0 0 5n 0 5.1n 1 {5n + 12 * edge + 10n} 1 {5.1n + 12 * edge + 10n} 0)
Bdn_source dn_source 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(dn_pattern)
Xdn_driver dn_source vmid vmid vtop vtop dn_buffer sky130_fd_sc_hd__buf_2
Rdn_slow dn_buffer dn_in {rslow}
Cdn_slow dn_in vmid {cslow}
Xdn dn_in dn_out snd_t snd_tb rel rel_b sel sel_b 0 vdd vmid vtop ls_dn
Xdn_load dn_out 0 0 vdd vdd dn_pin sky130_fd_sc_hd__buf_4
Cw_dn_pin dn_pin 0 20f

* Start stacked with both inputs low
.ic v(xup.latch_neg)={vtop} v(xup.latch_pos)={vdd} v(xdn.latch_neg)={vdd} v(xdn.latch_pos)=0
.ic v(xdetect.flat)=0 v(xdetect.stacked)={vtop} v(xdetect.flat_e)=0 v(xdetect.stacked_e)={vtop}

.control
tran 0.05n $&stop

let up_in_v = v(up_in)
let dn_in_v = v(dn_in) - v(vmid)
let up_out_v = v(up_out) - v(vmid)
let dn_out_v = v(dn_out)

* Measure the transition at each cell input
* Each starts at -1 and fails, in case a measure is lost.
foreach name up_rise_edge up_fall_edge dn_rise_edge dn_fall_edge
  let $name = -1
end
meas tran up_rise_edge trig up_in_v val=$&low rise=1 targ up_in_v val=$&high rise=1
meas tran up_fall_edge trig up_in_v val=$&high fall=1 targ up_in_v val=$&low fall=1
meas tran dn_rise_edge trig dn_in_v val=$&low rise=1 targ dn_in_v val=$&high rise=1
meas tran dn_fall_edge trig dn_in_v val=$&high fall=1 targ dn_in_v val=$&low fall=1
let up_rise_edge_ns = up_rise_edge * 1e9
let up_fall_edge_ns = up_fall_edge * 1e9
let dn_rise_edge_ns = dn_rise_edge * 1e9
let dn_fall_edge_ns = dn_fall_edge * 1e9

* Check that every output followed both edges
foreach name up_high up_low dn_high dn_low
  let $name = -1
end
meas tran up_high find up_out_v at=$&high_at
meas tran dn_high find dn_out_v at=$&high_at
meas tran up_low find up_out_v at=$&low_at
meas tran dn_low find dn_out_v at=$&low_at
let edge_errors = (up_high lt $&half) + (dn_high lt $&half) + (up_low gt $&half) + (dn_low gt $&half) + (up_low lt -1) + (dn_low lt -1)

print up_rise_edge_ns up_fall_edge_ns dn_rise_edge_ns dn_fall_edge_ns edge_errors
write crossing_edge.raw
.endc

.end
