* Crossing pair alone through both mode changes

.include $ROOT/benches/crossing_common.spice

* Select the mode from the mid-rail, in place of the detector
* The selects turn within about 0.1 V of half VDD on vmid, so that the pair is
* judged alone through the same rail ramps. The detector's own skew between its
* halves is left to the crossing testbench.
Bstacked stacked 0 v = 0.5 * (1 + tanh((v(vmid) - {vdd/2}) / 0.03))
Bstk stk 0 v = {vdd} * v(stacked)
Bstk_b stk_b 0 v = {vdd} * (1 - v(stacked))
Bstk_t stk_t 0 v = v(vmid) + (v(vtop) - v(vmid)) * v(stacked)
Bstk_tb stk_tb 0 v = v(vmid) + (v(vtop) - v(vmid)) * (1 - v(stacked))

.end
