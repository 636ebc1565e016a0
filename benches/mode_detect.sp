* Mode detector through both mode changes

.param ramp = 500n
.csparam half = {vdd/2}

* Drive the rails at their worst difference
* vmid stands 10 mV high and vtop - vmid is VDD + 30 mV in both modes, and the
* mid-rail comes through the regulator's 100 ohm with its ripple.
Vdd vdd 0 {vdd}
Vtop vtop 0 pwl(0 {vtop+0.04} 50n {vtop+0.04} {50n+ramp} {vdd+0.03} 640n {vdd+0.03} {640n+ramp} {vtop+0.04})
Vreg regulator 0 pwl(0 {vdd+0.01} 50n {vdd+0.01} {50n+ramp} 0 640n 0 {640n+ramp} {vdd+0.01})
Vripple ripple regulator sin(0 10m 5meg)
Rreg ripple vmid 100
XCmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtop vtop vmid sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Detector, each select loaded with the gates and wire of its crossings
Xdetect snd snd_b rel rel_b sel sel_b snd_t snd_tb rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop mode_detect
Cl_snd snd 0 120f
Cl_snd_b snd_b 0 120f
Cl_rel rel 0 120f
Cl_rel_b rel_b 0 120f
Cl_sel sel 0 120f
Cl_sel_b sel_b 0 120f
Cl_snd_t snd_t vmid 120f
Cl_snd_tb snd_tb vmid 120f
Cl_rel_t rel_t vmid 120f
Cl_rel_tb rel_tb vmid 120f
Cl_sel_t sel_t vmid 120f
Cl_sel_tb sel_tb vmid 120f
.ic v(xdetect.flat)=0 v(xdetect.stacked)={vtop} v(xdetect.flat_e)=0 v(xdetect.stacked_e)={vtop}

.control
tran 0.1n 1250n

* Refer each select to its own domain
let snd_v = v(snd)
let rel_v = v(rel)
let sel_v = v(sel)
let snd_t_v = v(snd_t) - v(vmid)
let rel_t_v = v(rel_t) - v(vmid)
let sel_t_v = v(sel_t) - v(vmid)

* Time each select's single edge in each ramp
* An edge that is not found keeps its preset, which fails the order check.
foreach name snd_down snd_up rel_down rel_up sel_down sel_up snd_t_down snd_t_up rel_t_down rel_t_up sel_t_down sel_t_up
  let $name = -1
end
meas tran snd_down when snd_v=$&half fall=1
meas tran snd_up when snd_v=$&half rise=1
meas tran rel_down when rel_v=$&half fall=1
meas tran rel_up when rel_v=$&half rise=1
meas tran sel_down when sel_v=$&half fall=1
meas tran sel_up when sel_v=$&half rise=1
meas tran snd_t_down when snd_t_v=$&half fall=1
meas tran snd_t_up when snd_t_v=$&half rise=1
meas tran rel_t_down when rel_t_v=$&half fall=1
meas tran rel_t_up when rel_t_v=$&half rise=1
meas tran sel_t_down when sel_t_v=$&half fall=1
meas tran sel_t_up when sel_t_v=$&half rise=1

* Count extra edges, which a select must never make within one ramp
foreach name snd_down2 snd_up2 rel_down2 rel_up2 sel_down2 sel_up2 snd_t_down2 snd_t_up2 rel_t_down2 rel_t_up2 sel_t_down2 sel_t_up2
  let $name = -1
end
meas tran snd_down2 when snd_v=$&half fall=2
meas tran snd_up2 when snd_v=$&half rise=2
meas tran rel_down2 when rel_v=$&half fall=2
meas tran rel_up2 when rel_v=$&half rise=2
meas tran sel_down2 when sel_v=$&half fall=2
meas tran sel_up2 when sel_v=$&half rise=2
meas tran snd_t_down2 when snd_t_v=$&half fall=2
meas tran snd_t_up2 when snd_t_v=$&half rise=2
meas tran rel_t_down2 when rel_t_v=$&half fall=2
meas tran rel_t_up2 when rel_t_v=$&half rise=2
meas tran sel_t_down2 when sel_t_v=$&half fall=2
meas tran sel_t_up2 when sel_t_v=$&half rise=2
let extra_edges = 0
let extra_edges = extra_edges + (snd_down2 gt 0) + (snd_up2 gt 0)
let extra_edges = extra_edges + (rel_down2 gt 0) + (rel_up2 gt 0)
let extra_edges = extra_edges + (sel_down2 gt 0) + (sel_up2 gt 0)
let extra_edges = extra_edges + (snd_t_down2 gt 0) + (snd_t_up2 gt 0)
let extra_edges = extra_edges + (rel_t_down2 gt 0) + (rel_t_up2 gt 0)
let extra_edges = extra_edges + (sel_t_down2 gt 0) + (sel_t_up2 gt 0)

* Order of each cell's sides in both directions
* To flat, the sending side opens, then the receiving side lets go of its
* holders, then the mux moves. Back to stacked, the mux moves, then the
* receiving side holds, then the sending side closes. Each gap must be positive.
let up_release_ns = (rel_t_down - snd_down) * 1e9
let up_mux_ns = (sel_t_down - rel_t_down) * 1e9
let up_hold_ns = (rel_t_up - sel_t_up) * 1e9
let up_close_ns = (snd_up - rel_t_up) * 1e9
let dn_release_ns = (rel_down - snd_t_down) * 1e9
let dn_mux_ns = (sel_down - rel_down) * 1e9
let dn_hold_ns = (rel_up - sel_up) * 1e9
let dn_close_ns = (snd_t_up - rel_up) * 1e9
let order_margin_ns = up_release_ns
foreach name up_mux_ns up_hold_ns up_close_ns dn_release_ns dn_mux_ns dn_hold_ns dn_close_ns
  let order_margin_ns = 0.5 * (order_margin_ns + $name - abs(order_margin_ns - $name))
end
let missing_edges = 0
let missing_edges = missing_edges + (snd_down lt 0) + (snd_up lt 0)
let missing_edges = missing_edges + (rel_down lt 0) + (rel_up lt 0)
let missing_edges = missing_edges + (sel_down lt 0) + (sel_up lt 0)
let missing_edges = missing_edges + (snd_t_down lt 0) + (snd_t_up lt 0)
let missing_edges = missing_edges + (rel_t_down lt 0) + (rel_t_up lt 0)
let missing_edges = missing_edges + (sel_t_down lt 0) + (sel_t_up lt 0)

* Thresholds on vmid at each edge, for the datasheet
meas tran snd_down_vmid find v(vmid) at=snd_down
meas tran snd_up_vmid find v(vmid) at=snd_up
meas tran rel_down_vmid find v(vmid) at=rel_down
meas tran rel_up_vmid find v(vmid) at=rel_up
meas tran sel_down_vmid find v(vmid) at=sel_down
meas tran sel_up_vmid find v(vmid) at=sel_up
meas tran snd_t_down_vmid find v(vmid) at=snd_t_down
meas tran snd_t_up_vmid find v(vmid) at=snd_t_up
meas tran rel_t_down_vmid find v(vmid) at=rel_t_down
meas tran rel_t_up_vmid find v(vmid) at=rel_t_up
meas tran sel_t_down_vmid find v(vmid) at=sel_t_down
meas tran sel_t_up_vmid find v(vmid) at=sel_t_up

print up_release_ns up_mux_ns up_hold_ns up_close_ns dn_release_ns dn_mux_ns dn_hold_ns dn_close_ns
print order_margin_ns extra_edges missing_edges
.endc
.end
