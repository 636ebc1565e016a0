* Macro testbench harness

.include $ROOT/levels/macro.spice
.include $ROOT/benches/pins.spice

* Pins from the digital pattern named apattern in the deck, through kit buffers
abridge [clk_d ce_d we_d row3_d row2_d row1_d row0_d col1_d col0_d din3_d din2_d din1_d din0_d]
+ [clk_a ce_a we_a row3_a row2_a row1_a row0_a col1_a col0_a din3_a din2_a din1_a din0_a] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xdrive clk_a ce_a we_a row3_a row2_a row1_a row0_a col1_a col0_a din3_a din2_a din1_a din0_a
+ clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 vss vdd pin_drive

* Macro and its loads
xmacro clk ce we row0 row1 row2 row3 col0 col1 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vss vdd vmid vtop stacksram
xload dout0 dout1 dout2 dout3 vss vdd dout_load
