* Crossing cells under mismatch, short run

.param edge = 100p
.csparam half = {vdd/2}

* Use Gear integration
.option method=gear

* Drive the rails at their worst difference, one change to flat in 200 ns
Vdd vdd 0 {vdd}
Vtop vtop 0 pwl(0 {vtop+0.04} 40n {vtop+0.04} 240n {vdd+0.03})
Vreg regulator 0 pwl(0 {vdd+0.01} 40n {vdd+0.01} 240n 0)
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

* Drive and load the up crossing
Vup_pattern up_source 0 pwl(0 0 15n 0 {15n+edge} {vdd} 25n {vdd} {25n+edge} 0 260n 0 {260n+edge} {vdd} 270n {vdd} {270n+edge} 0)
Xup_driver up_source 0 0 vdd vdd up_in sky130_fd_sc_hd__buf_2
Xup up_in up_out snd snd_b rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop ls_up
Xup_load up_out vmid vmid vtop vtop up_next sky130_fd_sc_hd__inv_2
Cw_up_out up_out 0 15f

* Drive the down crossing from a top-domain buffer and load it with a pin buffer
Vdn_pattern dn_pattern 0 pwl(0 0 17n 0 {17n+edge} 1 27n 1 {27n+edge} 0 262n 0 {262n+edge} 1 272n 1 {272n+edge} 0)
Bdn_source dn_source 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(dn_pattern)
Xdn_driver dn_source vmid vmid vtop vtop dn_in sky130_fd_sc_hd__buf_2
Xdn dn_in dn_out snd_t snd_tb rel rel_b sel sel_b 0 vdd vmid vtop ls_dn
Xdn_load dn_out 0 0 vdd vdd dn_pin sky130_fd_sc_hd__buf_4
Cw_dn_pin dn_pin 0 20f

* Start stacked with both inputs low and both latches wrong
.ic v(xup.latch_neg)={vdd} v(xup.latch_pos)={vtop} v(xdn.latch_neg)=0 v(xdn.latch_pos)={vdd}
.ic v(xdetect.flat)=0 v(xdetect.stacked)={vtop} v(xdetect.flat_e)=0 v(xdetect.stacked_e)={vtop}

.control
tran 0.1n 280n

* Refer each output and latch to its own domain
let up_out_v = v(up_out) - v(vmid)
let dn_out_v = v(dn_out)
let up_latch_v = v(xup.latch_pos) - v(xup.latch_neg)
let dn_latch_v = v(xdn.latch_pos) - v(xdn.latch_neg)

* Time the correction of the wrong start
* A latch that has not turned by 12 ns keeps its preset of 1 s and fails.
let up_recover_s = 1
let dn_recover_s = 1
meas tran up_recover_s when up_latch_v=-$&half fall=1
meas tran dn_recover_s when dn_latch_v=-$&half fall=1
let wrong_start_errors = (up_recover_s gt 12e-9) + (dn_recover_s gt 12e-9)

* Sample each latch and output after every edge
* Samples start on the wrong side of their check in case a measure is lost.
foreach name up_latch_1 up_latch_2 up_latch_3 up_latch_4 dn_latch_1 dn_latch_2 dn_latch_3 dn_latch_4
  let $name = 0
end
foreach name up_out_1 up_out_3 dn_out_1 dn_out_3
  let $name = -1
end
foreach name up_out_2 up_out_4 dn_out_2 dn_out_4
  let $name = 10
end
meas tran up_latch_1 find up_latch_v at=24n
meas tran up_latch_2 find up_latch_v at=34n
meas tran up_latch_3 find up_latch_v at=269n
meas tran up_latch_4 find up_latch_v at=279n
meas tran dn_latch_1 find dn_latch_v at=26n
meas tran dn_latch_2 find dn_latch_v at=36n
meas tran dn_latch_3 find dn_latch_v at=271n
meas tran dn_latch_4 find dn_latch_v at=279n
meas tran up_out_1 find up_out_v at=24n
meas tran up_out_2 find up_out_v at=34n
meas tran up_out_3 find up_out_v at=269n
meas tran up_out_4 find up_out_v at=279n
meas tran dn_out_1 find dn_out_v at=26n
meas tran dn_out_2 find dn_out_v at=36n
meas tran dn_out_3 find dn_out_v at=271n
meas tran dn_out_4 find dn_out_v at=279n
let flip_errors = (up_latch_1 lt $&half) + (up_latch_2 gt -$&half) + (up_latch_3 lt $&half) + (up_latch_4 gt -$&half)
let flip_errors = flip_errors + (dn_latch_1 lt $&half) + (dn_latch_2 gt -$&half) + (dn_latch_3 lt $&half) + (dn_latch_4 gt -$&half)
let output_errors = (up_out_1 lt $&half) + (up_out_2 gt $&half) + (up_out_3 lt $&half) + (up_out_4 gt $&half)
let output_errors = output_errors + (dn_out_1 lt $&half) + (dn_out_2 gt $&half) + (dn_out_3 lt $&half) + (dn_out_4 gt $&half)
let up_recover_ns = up_recover_s * 1e9
let dn_recover_ns = dn_recover_s * 1e9

* Report the figures and keep the waveforms for the stress check
print up_recover_ns dn_recover_ns wrong_start_errors flip_errors output_errors

write crossing_mismatch.raw
.endc

.end
