* Row decoder and access timing

* Gates of the top domain, bodies on the rails
.subckt rd_inv a y vmid vtop wn=0.42 wp=0.84
XMP y a vtop vtop sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN y a vmid vmid sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Stack nodes held at vmid
* Each stack node gets a keeper to vmid, gated by the complement of the input
* above it, so it never floats while that device is off. A floating node was
* pulled 0.3 V to 0.5 V below vmid by the channel charge of a falling input,
* and the device above it, with the output at vtop, then saw up to 2.3 V. Take
* the complement one gate earlier than the input where it exists, so that the
* keeper turns on before the device turns off.
.subckt rd_nand2 a a_b b y vmid vtop wn=0.84 wp=0.84
XMPA y a vtop vtop sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vtop vtop sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a mid vmid sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid b vmid vmid sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMK mid a_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only the stack node's junctions
Cw_mid mid vmid 0.2f
.ends

.subckt rd_nand3 a a_b b b_b c y vmid vtop wn=1.26 wp=0.84
XMPA y a vtop vtop sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vtop vtop sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vtop vtop sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA y a mid1 vmid sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB mid1 b mid2 vmid sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC mid2 c vmid vmid sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMK1 mid1 a_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only the stack node's junctions
XMK2 mid2 b_b vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMK1
Cw_mid1 mid1 vmid 0.2f
Cw_mid2 mid2 vmid 0.2f
.ends

* Delay inverter
* Plain inverters at L 0.35 um track the crossings and the access path across
* corners. Rail-side long devices at L 0.8 um spread 2.4 to 1 from ff to ss,
* which cost enable margin at ff and access time at ss. An input edge couples onto
* the output through the channel before the turning-on device takes it, so each
* output carries its own gate load on both rails, which keeps that kick near
* 0.12 V when cold. With the next stage alone as load it reached 0.2 V.
.subckt rd_dly a y vmid vtop
XMP y a vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN y a vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN vmid y vmid vmid sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverted while y is high
XCP vtop y vtop vtop sky130_fd_pr__pfet_01v8 w=0.42 l=0.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverted while y is low; L sets the delay at ff
.ends

.subckt row_decoder act row0 row1 row2 row3 col0 col1 done
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wle en_d pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b vmid vtop

* Precharge drive
* pch_b loads 16 bit-line and 4 data-line precharge cells, the replica and about
* 60 um of wire, about 70 fF. It has the whole enable delay to rise.
Xact_b act act_b vmid vtop rd_inv wn=0.55 wp=1.1
Xpch act_b pch_b vmid vtop rd_inv wn=1.26 wp=2.52
Cw_act_b act_b vmid 1f

* Enable delay
* Rising edge only: the chain outruns the slowest static crossing at ff, where it is
* shortest, and the NAND lets en_d fall one gate after act.
Xdl1 act d1 vmid vtop rd_dly
Xdl2 d1 d2 vmid vtop rd_dly
Xdl3 d2 d3 vmid vtop rd_dly
Xdl4 d3 d4 vmid vtop rd_dly
Xdl5 d4 d5 vmid vtop rd_dly
Xdl6 d5 d6 vmid vtop rd_dly
Xdl7 d6 d7 vmid vtop rd_dly
Xdl8 d7 d8 vmid vtop rd_dly
Xen_b act act_b d8 en_b vmid vtop rd_nand2
Xen en_b en_d vmid vtop rd_inv wn=0.84 wp=1.68
Cw_d1 d1 vmid 0.5f
Cw_d2 d2 vmid 0.5f
Cw_d3 d3 vmid 0.5f
Cw_d4 d4 vmid 0.5f
Cw_d5 d5 vmid 0.5f
Cw_d6 d6 vmid 0.5f
Cw_d7 d7 vmid 0.5f
Cw_d8 d8 vmid 0.5f
Cw_en_b en_b vmid 0.5f
* The array level holds the run of en_d to the replica.
Cw_en_d en_d vmid 1f

* Wordline enable
* wle drives four NAND3 inputs here; the array level holds its run along the
* periphery to the replica and the four write drivers.
Xdone_b done done_b vmid vtop rd_inv
Xwle_b en_d en_b done_b wle_b vmid vtop rd_nand2 wn=1.26 wp=1.26
Xwle wle_b wle vmid vtop rd_inv wn=1.68 wp=3.36
Cw_done_b done_b vmid 0.5f
Cw_wle_b wle_b vmid 0.5f
Cw_wle wle vmid 3f

* Address buffers
Xr0_b row0 r0_b vmid vtop rd_inv
Xr0 r0_b r0 vmid vtop rd_inv wn=0.84 wp=1.68
Xr1_b row1 r1_b vmid vtop rd_inv
Xr1 r1_b r1 vmid vtop rd_inv wn=0.84 wp=1.68
Xr2_b row2 r2_b vmid vtop rd_inv
Xr2 r2_b r2 vmid vtop rd_inv wn=0.84 wp=1.68
Xr3_b row3 r3_b vmid vtop rd_inv
Xr3 r3_b r3 vmid vtop rd_inv wn=0.84 wp=1.68
Xc0_b col0 c0_b vmid vtop rd_inv
Xc0 c0_b c0 vmid vtop rd_inv wn=0.84 wp=1.68
Xc1_b col1 c1_b vmid vtop rd_inv
Xc1 c1_b c1 vmid vtop rd_inv wn=0.84 wp=1.68
Cw_r0 r0 vmid 2f
Cw_r0_b r0_b vmid 2f
Cw_r1 r1 vmid 2f
Cw_r1_b r1_b vmid 2f
Cw_r2 r2 vmid 2f
Cw_r2_b r2_b vmid 2f
Cw_r3 r3 vmid 2f
Cw_r3_b r3_b vmid 2f
Cw_c0 c0 vmid 2f
Cw_c0_b c0_b vmid 2f
Cw_c1 c1 vmid 2f
Cw_c1_b c1_b vmid 2f

* Low predecoder, gated by wle
Xpa0_b r1_b row1 r0_b row0 wle pa0_b vmid vtop rd_nand3
Xpa1_b r1_b row1 r0 r0_b wle pa1_b vmid vtop rd_nand3
Xpa2_b r1 r1_b r0_b row0 wle pa2_b vmid vtop rd_nand3
Xpa3_b r1 r1_b r0 r0_b wle pa3_b vmid vtop rd_nand3
* Each predecode line runs the height of the array and loads four NAND2 inputs
Xpa0 pa0_b pa0 vmid vtop rd_inv wn=0.84 wp=1.68
Xpa1 pa1_b pa1 vmid vtop rd_inv wn=0.84 wp=1.68
Xpa2 pa2_b pa2 vmid vtop rd_inv wn=0.84 wp=1.68
Xpa3 pa3_b pa3 vmid vtop rd_inv wn=0.84 wp=1.68
Cw_pa0_b pa0_b vmid 0.5f
Cw_pa1_b pa1_b vmid 0.5f
Cw_pa2_b pa2_b vmid 0.5f
Cw_pa3_b pa3_b vmid 0.5f
Cw_pa0 pa0 vmid 8f
Cw_pa1 pa1 vmid 8f
Cw_pa2 pa2 vmid 8f
Cw_pa3 pa3 vmid 8f

* High predecoder, static
Xpb0_b r3_b row3 r2_b pb0_b vmid vtop rd_nand2
Xpb1_b r3_b row3 r2 pb1_b vmid vtop rd_nand2
Xpb2_b r3 r3_b r2_b pb2_b vmid vtop rd_nand2
Xpb3_b r3 r3_b r2 pb3_b vmid vtop rd_nand2
Xpb0 pb0_b pb0 vmid vtop rd_inv wn=0.84 wp=1.68
Xpb1 pb1_b pb1 vmid vtop rd_inv wn=0.84 wp=1.68
Xpb2 pb2_b pb2 vmid vtop rd_inv wn=0.84 wp=1.68
Xpb3 pb3_b pb3 vmid vtop rd_inv wn=0.84 wp=1.68
Cw_pb0_b pb0_b vmid 0.5f
Cw_pb1_b pb1_b vmid 0.5f
Cw_pb2_b pb2_b vmid 0.5f
Cw_pb3_b pb3_b vmid 0.5f
Cw_pb0 pb0 vmid 8f
Cw_pb1 pb1 vmid 8f
Cw_pb2 pb2 vmid 8f
Cw_pb3 pb3 vmid 8f

* Wordline drivers
* Each wordline carries 32 access gates and about 40 um of wire
Xw0_b pa0 pa0_b pb0 w0_b vmid vtop rd_nand2
Xw0 w0_b wl0 vmid vtop rd_inv wn=1 wp=2
Xw1_b pa1 pa1_b pb0 w1_b vmid vtop rd_nand2
Xw1 w1_b wl1 vmid vtop rd_inv wn=1 wp=2
Xw2_b pa2 pa2_b pb0 w2_b vmid vtop rd_nand2
Xw2 w2_b wl2 vmid vtop rd_inv wn=1 wp=2
Xw3_b pa3 pa3_b pb0 w3_b vmid vtop rd_nand2
Xw3 w3_b wl3 vmid vtop rd_inv wn=1 wp=2
Xw4_b pa0 pa0_b pb1 w4_b vmid vtop rd_nand2
Xw4 w4_b wl4 vmid vtop rd_inv wn=1 wp=2
Xw5_b pa1 pa1_b pb1 w5_b vmid vtop rd_nand2
Xw5 w5_b wl5 vmid vtop rd_inv wn=1 wp=2
Xw6_b pa2 pa2_b pb1 w6_b vmid vtop rd_nand2
Xw6 w6_b wl6 vmid vtop rd_inv wn=1 wp=2
Xw7_b pa3 pa3_b pb1 w7_b vmid vtop rd_nand2
Xw7 w7_b wl7 vmid vtop rd_inv wn=1 wp=2
Xw8_b pa0 pa0_b pb2 w8_b vmid vtop rd_nand2
Xw8 w8_b wl8 vmid vtop rd_inv wn=1 wp=2
Xw9_b pa1 pa1_b pb2 w9_b vmid vtop rd_nand2
Xw9 w9_b wl9 vmid vtop rd_inv wn=1 wp=2
Xw10_b pa2 pa2_b pb2 w10_b vmid vtop rd_nand2
Xw10 w10_b wl10 vmid vtop rd_inv wn=1 wp=2
Xw11_b pa3 pa3_b pb2 w11_b vmid vtop rd_nand2
Xw11 w11_b wl11 vmid vtop rd_inv wn=1 wp=2
Xw12_b pa0 pa0_b pb3 w12_b vmid vtop rd_nand2
Xw12 w12_b wl12 vmid vtop rd_inv wn=1 wp=2
Xw13_b pa1 pa1_b pb3 w13_b vmid vtop rd_nand2
Xw13 w13_b wl13 vmid vtop rd_inv wn=1 wp=2
Xw14_b pa2 pa2_b pb3 w14_b vmid vtop rd_nand2
Xw14 w14_b wl14 vmid vtop rd_inv wn=1 wp=2
Xw15_b pa3 pa3_b pb3 w15_b vmid vtop rd_nand2
Xw15 w15_b wl15 vmid vtop rd_inv wn=1 wp=2
Cw_w0_b w0_b vmid 0.3f
Cw_w1_b w1_b vmid 0.3f
Cw_w2_b w2_b vmid 0.3f
Cw_w3_b w3_b vmid 0.3f
Cw_w4_b w4_b vmid 0.3f
Cw_w5_b w5_b vmid 0.3f
Cw_w6_b w6_b vmid 0.3f
Cw_w7_b w7_b vmid 0.3f
Cw_w8_b w8_b vmid 0.3f
Cw_w9_b w9_b vmid 0.3f
Cw_w10_b w10_b vmid 0.3f
Cw_w11_b w11_b vmid 0.3f
Cw_w12_b w12_b vmid 0.3f
Cw_w13_b w13_b vmid 0.3f
Cw_w14_b w14_b vmid 0.3f
Cw_w15_b w15_b vmid 0.3f

* Column select, static
* cs and cs_b each drive four transmission gates across the 4-bit word
Xcs0_b c1_b col1 c0_b cs0_b vmid vtop rd_nand2 wn=1.26 wp=1.26
Xcs1_b c1_b col1 c0 cs1_b vmid vtop rd_nand2 wn=1.26 wp=1.26
Xcs2_b c1 c1_b c0_b cs2_b vmid vtop rd_nand2 wn=1.26 wp=1.26
Xcs3_b c1 c1_b c0 cs3_b vmid vtop rd_nand2 wn=1.26 wp=1.26
Xcs0 cs0_b cs0 vmid vtop rd_inv wn=1 wp=2
Xcs1 cs1_b cs1 vmid vtop rd_inv wn=1 wp=2
Xcs2 cs2_b cs2 vmid vtop rd_inv wn=1 wp=2
Xcs3 cs3_b cs3 vmid vtop rd_inv wn=1 wp=2
.ends
