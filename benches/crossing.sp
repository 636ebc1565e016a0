* Crossing cells through both mode changes

.include $ROOT/benches/crossing_common.spice

* Detect the mode
Xdetect stk stk_b stk_t stk_tb 0 vdd vmid vtop mode_detect
.ic v(xdetect.flat)=0 v(xdetect.stacked)={vtop}

.end
