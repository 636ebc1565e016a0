* Array with its periphery, top domain

.subckt sram_array act row0 row1 row2 row3 col0 col1 din0 din1 din2 din3 wr
+ dout0 dout1 dout2 dout3 vmid vtop

* Decoder and access timing
xdecode act row0 row1 row2 row3 col0 col1 done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wle en_d pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b vmid vtop row_decoder

* Bit slices
xbit0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b din0 wle wr sae dout0 vmid vtop column_group
xbit1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b din1 wle wr sae dout1 vmid vtop column_group
xbit2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b din2 wle wr sae dout2 vmid vtop column_group
xbit3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b din3 wle wr sae dout3 vmid vtop column_group

* Replica timing column
xreplica wle en_d wr pch_b sae done vmid vtop replica

* Wire loads between blocks
* Wordlines cross 16 columns of about 2.5 um; control lines run along the periphery
Cw_wl0 wl0 vmid 6f
Cw_wl1 wl1 vmid 6f
Cw_wl2 wl2 vmid 6f
Cw_wl3 wl3 vmid 6f
Cw_wl4 wl4 vmid 6f
Cw_wl5 wl5 vmid 6f
Cw_wl6 wl6 vmid 6f
Cw_wl7 wl7 vmid 6f
Cw_wl8 wl8 vmid 6f
Cw_wl9 wl9 vmid 6f
Cw_wl10 wl10 vmid 6f
Cw_wl11 wl11 vmid 6f
Cw_wl12 wl12 vmid 6f
Cw_wl13 wl13 vmid 6f
Cw_wl14 wl14 vmid 6f
Cw_wl15 wl15 vmid 6f
Cw_pch_b pch_b vmid 10f
Cw_wle wle vmid 10f
Cw_sae sae vmid 8f
Cw_done done vmid 3f
Cw_en_d en_d vmid 3f
Cw_wr wr vmid 8f
Cw_cs0 cs0 vmid 6f
Cw_cs1 cs1 vmid 6f
Cw_cs2 cs2 vmid 6f
Cw_cs3 cs3 vmid 6f
Cw_cs0_b cs0_b vmid 6f
Cw_cs1_b cs1_b vmid 6f
Cw_cs2_b cs2_b vmid 6f
Cw_cs3_b cs3_b vmid 6f
.ends
