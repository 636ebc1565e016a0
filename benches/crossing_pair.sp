* Crossing pair alone through both mode changes

.include $ROOT/benches/crossing_common.spice

* Select the mode from the mid-rail, in place of the detector
* Each select turns within about 0.1 V of its own level on vmid, in the order
* of the detector: both sending sides at 0.65 VDD, both receiving sides at
* 0.45 VDD and both muxes at 0.38 VDD, so that the pair is judged alone through
* the same rail ramps. The detector's own thresholds and delays are left to the
* crossing testbench.
Bsend send 0 v = 0.5 * (1 + tanh((v(vmid) - {0.65*vdd}) / 0.03))
Brelease release 0 v = 0.5 * (1 + tanh((v(vmid) - {0.45*vdd}) / 0.03))
Bselect select 0 v = 0.5 * (1 + tanh((v(vmid) - {0.38*vdd}) / 0.03))
Bsnd snd 0 v = {vdd} * v(send)
Bsnd_b snd_b 0 v = {vdd} * (1 - v(send))
Brel rel 0 v = {vdd} * v(release)
Brel_b rel_b 0 v = {vdd} * (1 - v(release))
Bsel sel 0 v = {vdd} * v(select)
Bsel_b sel_b 0 v = {vdd} * (1 - v(select))
Bsnd_t snd_t 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(send)
Bsnd_tb snd_tb 0 v = v(vmid) + (v(vtop) - v(vmid)) * (1 - v(send))
Brel_t rel_t 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(release)
Brel_tb rel_tb 0 v = v(vmid) + (v(vtop) - v(vmid)) * (1 - v(release))
Bsel_t sel_t 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(select)
Bsel_tb sel_tb 0 v = v(vmid) + (v(vtop) - v(vmid)) * (1 - v(select))

.end
