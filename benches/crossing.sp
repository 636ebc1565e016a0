* Crossing cells through both mode changes

.include $ROOT/benches/crossing_common.spice

* Detect the mode
Xdetect snd snd_b rel rel_b sel sel_b snd_t snd_tb rel_t rel_tb sel_t sel_tb 0 vdd vmid vtop mode_detect
.ic v(xdetect.flat)=0 v(xdetect.stacked)={vtop} v(xdetect.flat_e)=0 v(xdetect.stacked_e)={vtop}

.end
