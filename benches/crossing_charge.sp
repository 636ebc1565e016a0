* Crossing cells, top-rail charge per edge

.param edge = 100p
.csparam half = {vdd/2}
.option method=gear

* Drive the rails, stacked throughout
Vdd vdd 0 {vdd}
Vtop vtop 0 {vtop}
Vreg regulator 0 {vdd}
Vripple ripple regulator sin(0 10m 5meg)
Rreg ripple vmid 100
XCmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop vtop vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Detect the mode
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

* Drive and load the up crossing as in the macro
Vup_pattern up_source 0 pwl(0 0 10n 0 {10n+edge} {vdd} 30n {vdd} {30n+edge} 0 50n 0 {50n+edge} {vdd} 70n {vdd} {70n+edge} 0)
Xup_driver up_source 0 0 vdd vdd up_in sky130_fd_sc_hd__buf_2
Xup up_in up_out snd snd_b rel_t rel_tb sel_t sel_tb 0 up_vdd vmid up_top ls_up
Xup_load up_out vmid vmid vtop vtop up_next sky130_fd_sc_hd__inv_2
Cw_up_out up_out 0 15f

* Drive the down crossing from a top-domain buffer and load it with a pin buffer
Vdn_pattern dn_pattern 0 pwl(0 0 10n 0 {10n+edge} 1 30n 1 {30n+edge} 0 50n 0 {50n+edge} 1 70n 1 {70n+edge} 0)
Bdn_source dn_source 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(dn_pattern)
Xdn_driver dn_source vmid vmid vtop vtop dn_in sky130_fd_sc_hd__buf_2
Xdn dn_in dn_out snd_t snd_tb rel rel_b sel sel_b 0 dn_vdd vmid dn_top ls_dn
Xdn_load dn_out 0 0 vdd vdd dn_pin sky130_fd_sc_hd__buf_4
Cw_dn_pin dn_pin 0 20f

* Start stacked with both inputs low
.ic v(xup.latch_neg)={vtop} v(xup.latch_pos)={vdd} v(xdn.latch_neg)={vdd} v(xdn.latch_pos)=0
.ic v(xdetect.flat)=0 v(xdetect.stacked)={vtop} v(xdetect.flat_e)=0 v(xdetect.stacked_e)={vtop}

.control
tran 0.05n 300n

* Integrate each cell's top-rail current over four edges
* The edges sit within 80 ns of one ripple period, and the quiet period from
* 100 ns to 300 ns gives the static current. The ripple moves charge through
* the coupling capacitors, which cancels only over a whole period.
* Each figure starts at 1, far over its check, in case a measure is lost.
foreach name up_quiet dn_quiet up_total dn_total up_vdd_quiet dn_vdd_quiet
  let $name = 1
end
meas tran up_total integ i(Vup_top) from=8n to=88n
meas tran dn_total integ i(Vdn_top) from=8n to=88n
meas tran up_quiet integ i(Vup_top) from=100n to=300n
meas tran dn_quiet integ i(Vdn_top) from=100n to=300n
meas tran up_vdd_quiet integ i(Vup_vdd) from=100n to=300n
meas tran dn_vdd_quiet integ i(Vdn_vdd) from=100n to=300n
let up_static_na = up_quiet / 200e-9 * 1e9
let dn_static_na = dn_quiet / 200e-9 * 1e9
let up_vdd_static_na = up_vdd_quiet / 200e-9 * 1e9
let dn_vdd_static_na = dn_vdd_quiet / 200e-9 * 1e9
let up_charge_fc = (up_total - up_quiet * 80 / 200) / 4 * 1e15
let dn_charge_fc = (dn_total - dn_quiet * 80 / 200) / 4 * 1e15
print up_charge_fc dn_charge_fc
print up_static_na dn_static_na up_vdd_static_na dn_vdd_static_na
.endc

.end
