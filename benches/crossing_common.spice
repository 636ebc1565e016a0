* Crossing pairs through both mode changes, shared by the crossing testbenches
* The including deck gives the mode selects, snd, rel and sel for each half.

.param ramp = 500n
.param edge = 100p
.csparam half = {vdd/2}
.csparam limit = {0.3*vdd}

* Use Gear integration
* Trapezoidal ringing after fast edges adds tens of millivolts of false
* terminal-voltage peak.
.option method=gear

* Drive the rails at their worst difference
* vmid stands 10 mV high and vtop - vmid is VDD + 30 mV in both modes, the
* edges of the specification's ranges that give the shields most stress.
Vdd vdd 0 {vdd}
Vtop vtop 0 pwl(0 {vtop+0.04} 50n {vtop+0.04} {50n+ramp} {vdd+0.03} 640n {vdd+0.03} {640n+ramp} {vtop+0.04})

* Feed vmid from the regulator model
Vreg regulator 0 pwl(0 {vdd+0.01} 50n {vdd+0.01} {50n+ramp} 0 640n 0 {640n+ramp} {vdd+0.01})
Vripple ripple regulator sin(0 10m 5meg)
Rreg ripple vmid 100

* Decouple the rails in place of the macro's own capacitors
XCmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop vtop vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Load the selects with the wires to the other crossings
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

* Drive and load the up crossing
Vup_pattern up_source 0 pwl(0 0 15n 0 {15n+edge} {vdd} 25n {vdd} {25n+edge} 0 35n 0 {35n+edge} {vdd}
+ 600n {vdd} {600n+edge} 0 610n 0 {610n+edge} {vdd} 620n {vdd} {620n+edge} 0
+ 1200n 0 {1200n+edge} {vdd} 1210n {vdd} {1210n+edge} 0)
Xup_driver up_source 0 0 vdd vdd up_in sky130_fd_sc_hd__buf_2
Xup up_in up_out snd snd_b rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop ls_up
Xup_load up_out vmid vmid vtop vtop up_next sky130_fd_sc_hd__inv_2
Cw_up_out up_out 0 15f

* Drive the down crossing from a top-domain buffer and load it with a pin buffer
Vdn_pattern dn_pattern 0 pwl(0 0 17n 0 {17n+edge} 1 27n 1 {27n+edge} 0
+ 602n 0 {602n+edge} 1 612n 1 {612n+edge} 0 622n 0 {622n+edge} 1
+ 1202n 1 {1202n+edge} 0 1212n 0 {1212n+edge} 1)
Bdn_source dn_source 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(dn_pattern)
Xdn_driver dn_source vmid vmid vtop vtop dn_in sky130_fd_sc_hd__buf_2
Xdn dn_in dn_out snd_t snd_tb rel rel_b sel sel_b 0 vdd vmid vtop ls_dn
Xdn_load dn_out 0 0 vdd vdd dn_pin sky130_fd_sc_hd__buf_4
Cw_dn_pin dn_pin 0 20f

* Give a second pair the opposite inputs
* Each mode change then runs with both static input values on both cells.
Xup2_driver up_source 0 0 vdd vdd up2_in sky130_fd_sc_hd__inv_2
Xup2 up2_in up2_out snd snd_b rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop ls_up
Xup2_load up2_out vmid vmid vtop vtop up2_next sky130_fd_sc_hd__inv_2
Cw_up2_out up2_out 0 15f
Bdn2_source dn2_source 0 v = v(vtop) - (v(vtop) - v(vmid)) * v(dn_pattern)
Xdn2_driver dn2_source vmid vmid vtop vtop dn2_in sky130_fd_sc_hd__buf_2
Xdn2 dn2_in dn2_out snd_t snd_tb rel rel_b sel sel_b 0 vdd vmid vtop ls_dn
Xdn2_load dn2_out 0 0 vdd vdd dn2_pin sky130_fd_sc_hd__buf_4
Cw_dn2_pin dn2_pin 0 20f

* Start stacked with the first pair wrong and the second pair right
.ic v(xup.latch_neg)={vdd} v(xup.latch_pos)={vtop} v(xdn.latch_neg)=0 v(xdn.latch_pos)={vdd}
.ic v(xup2.latch_neg)={vdd} v(xup2.latch_pos)={vtop} v(xdn2.latch_neg)=0 v(xdn2.latch_pos)={vdd}

.control
tran 0.1n 1225n

* Refer each input and output to its own domain
let up_in_v = v(up_in)
let up_out_v = v(up_out) - v(vmid)
let dn_in_v = v(dn_in) - v(vmid)
let dn_out_v = v(dn_out)
let up_latch_v = v(xup.latch_pos) - v(xup.latch_neg)
let dn_latch_v = v(xdn.latch_pos) - v(xdn.latch_neg)

* Measure the delays in each mode
* A delay that is not found keeps its preset -1 and is counted as missing.
foreach name up_rise_s up_fall_s dn_rise_s dn_fall_s flat_up_rise_s flat_up_fall_s flat_dn_rise_s flat_dn_fall_s again_up_rise_s again_up_fall_s again_dn_rise_s again_dn_fall_s
  let $name = -1
end
meas tran up_rise_s trig up_in_v val=$&half rise=1 td=14n targ up_out_v val=$&half rise=1 td=14n
meas tran up_fall_s trig up_in_v val=$&half fall=1 td=24n targ up_out_v val=$&half fall=1 td=24n
meas tran dn_rise_s trig dn_in_v val=$&half rise=1 td=16n targ dn_out_v val=$&half rise=1 td=16n
meas tran dn_fall_s trig dn_in_v val=$&half fall=1 td=26n targ dn_out_v val=$&half fall=1 td=26n
meas tran flat_up_fall_s trig up_in_v val=$&half fall=1 td=599n targ up_out_v val=$&half fall=1 td=599n
meas tran flat_up_rise_s trig up_in_v val=$&half rise=1 td=609n targ up_out_v val=$&half rise=1 td=609n
meas tran flat_dn_rise_s trig dn_in_v val=$&half rise=1 td=601n targ dn_out_v val=$&half rise=1 td=601n
meas tran flat_dn_fall_s trig dn_in_v val=$&half fall=1 td=611n targ dn_out_v val=$&half fall=1 td=611n
meas tran again_up_rise_s trig up_in_v val=$&half rise=1 td=1199n targ up_out_v val=$&half rise=1 td=1199n
meas tran again_up_fall_s trig up_in_v val=$&half fall=1 td=1209n targ up_out_v val=$&half fall=1 td=1209n
meas tran again_dn_fall_s trig dn_in_v val=$&half fall=1 td=1201n targ dn_out_v val=$&half fall=1 td=1201n
meas tran again_dn_rise_s trig dn_in_v val=$&half rise=1 td=1211n targ dn_out_v val=$&half rise=1 td=1211n

* Count delays that were not found or ran into the next edge
let missing_delays = 0
let missing_delays = missing_delays + (up_rise_s lt 0) + (up_rise_s gt 8e-9)
let missing_delays = missing_delays + (up_fall_s lt 0) + (up_fall_s gt 8e-9)
let missing_delays = missing_delays + (dn_rise_s lt 0) + (dn_rise_s gt 8e-9)
let missing_delays = missing_delays + (dn_fall_s lt 0) + (dn_fall_s gt 8e-9)
let missing_delays = missing_delays + (flat_up_rise_s lt 0) + (flat_up_rise_s gt 8e-9)
let missing_delays = missing_delays + (flat_up_fall_s lt 0) + (flat_up_fall_s gt 8e-9)
let missing_delays = missing_delays + (flat_dn_rise_s lt 0) + (flat_dn_rise_s gt 8e-9)
let missing_delays = missing_delays + (flat_dn_fall_s lt 0) + (flat_dn_fall_s gt 8e-9)
let missing_delays = missing_delays + (again_up_rise_s lt 0) + (again_up_rise_s gt 8e-9)
let missing_delays = missing_delays + (again_up_fall_s lt 0) + (again_up_fall_s gt 8e-9)
let missing_delays = missing_delays + (again_dn_rise_s lt 0) + (again_dn_rise_s gt 8e-9)
let missing_delays = missing_delays + (again_dn_fall_s lt 0) + (again_dn_fall_s gt 8e-9)
let up_rise_ns = up_rise_s * 1e9
let up_fall_ns = up_fall_s * 1e9
let dn_rise_ns = dn_rise_s * 1e9
let dn_fall_ns = dn_fall_s * 1e9
let flat_up_rise_ns = flat_up_rise_s * 1e9
let flat_up_fall_ns = flat_up_fall_s * 1e9
let flat_dn_rise_ns = flat_dn_rise_s * 1e9
let flat_dn_fall_ns = flat_dn_fall_s * 1e9
let again_up_rise_ns = again_up_rise_s * 1e9
let again_up_fall_ns = again_up_fall_s * 1e9
let again_dn_rise_ns = again_dn_rise_s * 1e9
let again_dn_fall_ns = again_dn_fall_s * 1e9

* Time the correction of the wrong start
* A latch that has not turned by 12 ns keeps its preset of 1 s and fails.
let up_recover_s = 1
let dn_recover_s = 1
meas tran up_recover_s when up_latch_v=-$&half fall=1
meas tran dn_recover_s when dn_latch_v=-$&half fall=1
let up_recover_ns = up_recover_s * 1e9
let dn_recover_ns = dn_recover_s * 1e9
let wrong_start_errors = (up_recover_s gt 12e-9) + (dn_recover_s gt 12e-9)

* Sample each latch before and after every stacked edge
* Samples start at 0 V, which fails every check, in case a measure is lost.
foreach name up_latch_1 up_latch_2 up_latch_3 up_latch_4 up_latch_5 up_latch_6 dn_latch_1 dn_latch_2 dn_latch_3 dn_latch_4 dn_latch_5 dn_latch_6
  let $name = 0
end
meas tran up_latch_1 find up_latch_v at=14n
meas tran up_latch_2 find up_latch_v at=24n
meas tran up_latch_3 find up_latch_v at=34n
meas tran up_latch_4 find up_latch_v at=1199n
meas tran up_latch_5 find up_latch_v at=1209n
meas tran up_latch_6 find up_latch_v at=1219n
meas tran dn_latch_1 find dn_latch_v at=16n
meas tran dn_latch_2 find dn_latch_v at=26n
meas tran dn_latch_3 find dn_latch_v at=36n
meas tran dn_latch_4 find dn_latch_v at=1201n
meas tran dn_latch_5 find dn_latch_v at=1211n
meas tran dn_latch_6 find dn_latch_v at=1219n
let up_flip = (up_latch_1 lt -$&half) and (up_latch_2 gt $&half) and (up_latch_3 lt -$&half) and (up_latch_4 lt -$&half) and (up_latch_5 gt $&half) and (up_latch_6 lt -$&half)
let dn_flip = (dn_latch_1 lt -$&half) and (dn_latch_2 gt $&half) and (dn_latch_3 lt -$&half) and (dn_latch_4 gt $&half) and (dn_latch_5 lt -$&half) and (dn_latch_6 gt $&half)

* Sample both latches after every flat edge
foreach name up_flat_1 up_flat_2 up_flat_3 dn_flat_1 dn_flat_2 dn_flat_3
  let $name = 0
end
meas tran up_flat_1 find up_latch_v at=609n
meas tran up_flat_2 find up_latch_v at=619n
meas tran up_flat_3 find up_latch_v at=629n
meas tran dn_flat_1 find dn_latch_v at=609n
meas tran dn_flat_2 find dn_latch_v at=619n
meas tran dn_flat_3 find dn_latch_v at=629n
let flat_up_flip = (up_flat_1 lt -$&half) and (up_flat_2 gt $&half) and (up_flat_3 lt -$&half)
let flat_dn_flip = (dn_flat_1 gt $&half) and (dn_flat_2 lt -$&half) and (dn_flat_3 gt $&half)

* Check the outputs after each mode change
* Each sample starts on the wrong side of its check.
let up_after_flat = -1
let dn_after_flat = 10
let up_after_stacked = 10
let dn_after_stacked = -1
meas tran up_after_flat find up_out_v at=595n
meas tran dn_after_flat find dn_out_v at=595n
meas tran up_after_stacked find up_out_v at=1195n
meas tran dn_after_stacked find dn_out_v at=1195n
let crossing_errors = (up_after_flat lt $&half) + (dn_after_flat gt $&half) + (up_after_stacked gt $&half) + (dn_after_stacked lt $&half)

* Check every output through both mode changes
* Each output must stay within 30 % of VDD of its own rail from just before
* each ramp until the rails have settled. The first pair holds up high and down
* low through the change to flat, and the opposite back, the second pair the
* reverse. Each figure starts at the full rail span, far over its check.
foreach name up_to_flat up_to_stacked dn_to_flat dn_to_stacked up2_to_flat up2_to_stacked dn2_to_flat dn2_to_stacked
  let $name = 10
end
let up_high_miss = v(vtop) - v(up_out)
let up_low_miss = v(up_out) - v(vmid)
let up2_high_miss = v(vtop) - v(up2_out)
let up2_low_miss = v(up2_out) - v(vmid)
let dn_low_miss = v(dn_out)
let dn_high_miss = v(vdd) - v(dn_out)
let dn2_low_miss = v(dn2_out)
let dn2_high_miss = v(vdd) - v(dn2_out)
meas tran up_to_flat max up_high_miss from=45n to=590n
meas tran up_to_stacked max up_low_miss from=635n to=1190n
meas tran up2_to_flat max up2_low_miss from=45n to=590n
meas tran up2_to_stacked max up2_high_miss from=635n to=1190n
meas tran dn_to_flat max dn_low_miss from=45n to=590n
meas tran dn_to_stacked max dn_high_miss from=635n to=1190n
meas tran dn2_to_flat max dn2_high_miss from=45n to=590n
meas tran dn2_to_stacked max dn2_low_miss from=635n to=1190n
let misses = vector(8)
let misses[0] = up_to_flat
let misses[1] = up_to_stacked
let misses[2] = up2_to_flat
let misses[3] = up2_to_stacked
let misses[4] = dn_to_flat
let misses[5] = dn_to_stacked
let misses[6] = dn2_to_flat
let misses[7] = dn2_to_stacked
let mode_change_v = vecmax(misses)
let mode_change_errors = (up_to_flat gt $&limit) + (up_to_stacked gt $&limit) + (up2_to_flat gt $&limit) + (up2_to_stacked gt $&limit)
let mode_change_errors = mode_change_errors + (dn_to_flat gt $&limit) + (dn_to_stacked gt $&limit) + (dn2_to_flat gt $&limit) + (dn2_to_stacked gt $&limit)

* Report the figures and keep the waveforms for the stress check
print up_rise_ns up_fall_ns dn_rise_ns dn_fall_ns
print flat_up_rise_ns flat_up_fall_ns flat_dn_rise_ns flat_dn_fall_ns
print again_up_rise_ns again_up_fall_ns again_dn_rise_ns again_dn_fall_ns
print missing_delays up_flip dn_flip flat_up_flip flat_dn_flip crossing_errors
print up_recover_ns dn_recover_ns wrong_start_errors
print up_to_flat up_to_stacked up2_to_flat up2_to_stacked
print dn_to_flat dn_to_stacked dn2_to_flat dn2_to_stacked
let flip_errors = 4 - up_flip - dn_flip - flat_up_flip - flat_dn_flip
let output_errors = crossing_errors + missing_delays
print flip_errors output_errors
print mode_change_v mode_change_errors

write crossing.raw
.endc
