* Crossing cells started wrong in flat mode

.param edge = 100p
.csparam half = {vdd/2}
.option method=gear

* Hold the rails flat
* vtop stands 30 mV over VDD, the edge of the specification's range.
Vdd vdd 0 {vdd}
Vtop vtop 0 {vdd+0.03}
Vreg regulator 0 0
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

* Probe the supplies of each cell on their own
Vup_top vtop up_top 0
Vdn_top vtop dn_top 0
Vup_vdd vdd up_vdd 0
Vdn_vdd vdd dn_vdd 0

* Drive and load the up crossing, input high from the start
Vup_pattern up_source 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 30n 0 {30n+edge} {vdd} 40n {vdd} {40n+edge} 0)
Xup_driver up_source 0 0 vdd vdd up_in sky130_fd_sc_hd__buf_2
Xup up_in up_out snd snd_b rel_t rel_tb sel_t sel_tb 0 up_vdd vmid up_top ls_up
Xup_load up_out vmid vmid vtop vtop up_next sky130_fd_sc_hd__inv_2
Cw_up_out up_out 0 15f

* Drive and load the down crossing, input high from the start
Vdn_pattern dn_pattern 0 pwl(0 1 22n 1 {22n+edge} 0 32n 0 {32n+edge} 1 42n 1 {42n+edge} 0)
Bdn_source dn_source 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(dn_pattern)
Xdn_driver dn_source vmid vmid vtop vtop dn_in sky130_fd_sc_hd__buf_2
Xdn dn_in dn_out snd_t snd_tb rel rel_b sel sel_b 0 dn_vdd vmid dn_top ls_dn
Xdn_load dn_out 0 0 vdd vdd dn_pin sky130_fd_sc_hd__buf_4
Cw_dn_pin dn_pin 0 20f

* Start both latches wrong, the up latch as in the slow-corner failure
.ic v(xup.latch_neg)={vdd} v(xup.latch_pos)=0 v(xdn.latch_neg)={vdd} v(xdn.latch_pos)=0
.ic v(xdetect.flat)={vdd} v(xdetect.stacked)=0 v(xdetect.flat_e)={vdd} v(xdetect.stacked_e)=0

.control
tran 0.05n 250n

let up_latch_v = v(xup.latch_pos) - v(xup.latch_neg)
let dn_latch_v = v(xdn.latch_pos) - v(xdn.latch_neg)

* Time the correction of the wrong start
* A latch that has not turned by 15 ns keeps its preset of 1 s and fails.
let up_recover_s = 1
let dn_recover_s = 1
meas tran up_recover_s when up_latch_v=$&half rise=1
meas tran dn_recover_s when dn_latch_v=$&half rise=1
let flat_up_recover_ns = up_recover_s * 1e9
let flat_dn_recover_ns = dn_recover_s * 1e9
let flat_wrong_start_errors = (up_recover_s gt 15e-9) + (dn_recover_s gt 15e-9)

* Sample both latches after every flat edge
foreach name up_sample_1 up_sample_2 up_sample_3 dn_sample_1 dn_sample_2 dn_sample_3
  let $name = 0
end
meas tran up_sample_1 find up_latch_v at=28n
meas tran up_sample_2 find up_latch_v at=38n
meas tran up_sample_3 find up_latch_v at=48n
meas tran dn_sample_1 find dn_latch_v at=28n
meas tran dn_sample_2 find dn_latch_v at=38n
meas tran dn_sample_3 find dn_latch_v at=48n
let flat_start_flip = (up_sample_1 lt -$&half) and (up_sample_2 gt $&half) and (up_sample_3 lt -$&half) and (dn_sample_1 lt -$&half) and (dn_sample_2 gt $&half) and (dn_sample_3 lt -$&half)

* Average each cell's static current over one ripple period
* Each starts at 1, far over its check, in case a measure is lost.
foreach name up_top_quiet dn_top_quiet up_vdd_quiet dn_vdd_quiet
  let $name = 1
end
meas tran up_top_quiet avg i(Vup_top) from=50n to=250n
meas tran dn_top_quiet avg i(Vdn_top) from=50n to=250n
meas tran up_vdd_quiet avg i(Vup_vdd) from=50n to=250n
meas tran dn_vdd_quiet avg i(Vdn_vdd) from=50n to=250n
let flat_up_static_na = (up_top_quiet + up_vdd_quiet) * 1e9
let flat_dn_static_na = (dn_top_quiet + dn_vdd_quiet) * 1e9

print flat_up_recover_ns flat_dn_recover_ns flat_wrong_start_errors flat_start_flip
print flat_up_static_na flat_dn_static_na

write crossing_flat.raw
.endc

.end
