* Column group, one bit slice
.subckt column_group wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b din wle wr sae dout vmid vtop

* store column 0
Xcell0_0 bl0 blb0 wl0 vmid vtop bitcell
Xcell0_1 bl0 blb0 wl1 vmid vtop bitcell
Xcell0_2 bl0 blb0 wl2 vmid vtop bitcell
Xcell0_3 bl0 blb0 wl3 vmid vtop bitcell
Xcell0_4 bl0 blb0 wl4 vmid vtop bitcell
Xcell0_5 bl0 blb0 wl5 vmid vtop bitcell
Xcell0_6 bl0 blb0 wl6 vmid vtop bitcell
Xcell0_7 bl0 blb0 wl7 vmid vtop bitcell
Xcell0_8 bl0 blb0 wl8 vmid vtop bitcell
Xcell0_9 bl0 blb0 wl9 vmid vtop bitcell
Xcell0_10 bl0 blb0 wl10 vmid vtop bitcell
Xcell0_11 bl0 blb0 wl11 vmid vtop bitcell
Xcell0_12 bl0 blb0 wl12 vmid vtop bitcell
Xcell0_13 bl0 blb0 wl13 vmid vtop bitcell
Xcell0_14 bl0 blb0 wl14 vmid vtop bitcell
Xcell0_15 bl0 blb0 wl15 vmid vtop bitcell
Xpre0 bl0 blb0 pch_b vmid vtop precharge

* store column 1
Xcell1_0 bl1 blb1 wl0 vmid vtop bitcell
Xcell1_1 bl1 blb1 wl1 vmid vtop bitcell
Xcell1_2 bl1 blb1 wl2 vmid vtop bitcell
Xcell1_3 bl1 blb1 wl3 vmid vtop bitcell
Xcell1_4 bl1 blb1 wl4 vmid vtop bitcell
Xcell1_5 bl1 blb1 wl5 vmid vtop bitcell
Xcell1_6 bl1 blb1 wl6 vmid vtop bitcell
Xcell1_7 bl1 blb1 wl7 vmid vtop bitcell
Xcell1_8 bl1 blb1 wl8 vmid vtop bitcell
Xcell1_9 bl1 blb1 wl9 vmid vtop bitcell
Xcell1_10 bl1 blb1 wl10 vmid vtop bitcell
Xcell1_11 bl1 blb1 wl11 vmid vtop bitcell
Xcell1_12 bl1 blb1 wl12 vmid vtop bitcell
Xcell1_13 bl1 blb1 wl13 vmid vtop bitcell
Xcell1_14 bl1 blb1 wl14 vmid vtop bitcell
Xcell1_15 bl1 blb1 wl15 vmid vtop bitcell
Xpre1 bl1 blb1 pch_b vmid vtop precharge

* store column 2
Xcell2_0 bl2 blb2 wl0 vmid vtop bitcell
Xcell2_1 bl2 blb2 wl1 vmid vtop bitcell
Xcell2_2 bl2 blb2 wl2 vmid vtop bitcell
Xcell2_3 bl2 blb2 wl3 vmid vtop bitcell
Xcell2_4 bl2 blb2 wl4 vmid vtop bitcell
Xcell2_5 bl2 blb2 wl5 vmid vtop bitcell
Xcell2_6 bl2 blb2 wl6 vmid vtop bitcell
Xcell2_7 bl2 blb2 wl7 vmid vtop bitcell
Xcell2_8 bl2 blb2 wl8 vmid vtop bitcell
Xcell2_9 bl2 blb2 wl9 vmid vtop bitcell
Xcell2_10 bl2 blb2 wl10 vmid vtop bitcell
Xcell2_11 bl2 blb2 wl11 vmid vtop bitcell
Xcell2_12 bl2 blb2 wl12 vmid vtop bitcell
Xcell2_13 bl2 blb2 wl13 vmid vtop bitcell
Xcell2_14 bl2 blb2 wl14 vmid vtop bitcell
Xcell2_15 bl2 blb2 wl15 vmid vtop bitcell
Xpre2 bl2 blb2 pch_b vmid vtop precharge

* store column 3
Xcell3_0 bl3 blb3 wl0 vmid vtop bitcell
Xcell3_1 bl3 blb3 wl1 vmid vtop bitcell
Xcell3_2 bl3 blb3 wl2 vmid vtop bitcell
Xcell3_3 bl3 blb3 wl3 vmid vtop bitcell
Xcell3_4 bl3 blb3 wl4 vmid vtop bitcell
Xcell3_5 bl3 blb3 wl5 vmid vtop bitcell
Xcell3_6 bl3 blb3 wl6 vmid vtop bitcell
Xcell3_7 bl3 blb3 wl7 vmid vtop bitcell
Xcell3_8 bl3 blb3 wl8 vmid vtop bitcell
Xcell3_9 bl3 blb3 wl9 vmid vtop bitcell
Xcell3_10 bl3 blb3 wl10 vmid vtop bitcell
Xcell3_11 bl3 blb3 wl11 vmid vtop bitcell
Xcell3_12 bl3 blb3 wl12 vmid vtop bitcell
Xcell3_13 bl3 blb3 wl13 vmid vtop bitcell
Xcell3_14 bl3 blb3 wl14 vmid vtop bitcell
Xcell3_15 bl3 blb3 wl15 vmid vtop bitcell
Xpre3 bl3 blb3 pch_b vmid vtop precharge

* precharge the data lines
* A write leaves one data line at vmid. Without its own precharge, the next
* read would share that charge onto the selected bit line if the column select
* is off during precharge.
Xpre_dl dl dlb pch_b vmid vtop precharge

* select, write and sense
Xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b dl dlb vmid vtop col_mux
Xwrite dl dlb din wle wr vmid vtop write_driver
Xsense dl dlb sae dout vmid vtop sense_amp

* load the bit lines, 16 cells of met1 at about 0.15 fF/um
Cw_bl0 bl0 vmid 8f
Cw_blb0 blb0 vmid 8f
Cw_bl1 bl1 vmid 8f
Cw_blb1 blb1 vmid 8f
Cw_bl2 bl2 vmid 8f
Cw_blb2 blb2 vmid 8f
Cw_bl3 bl3 vmid 8f
Cw_blb3 blb3 vmid 8f

* load the data lines across four columns
Cw_dl dl vmid 4f
Cw_dlb dlb vmid 4f

.ends column_group
