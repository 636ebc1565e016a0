* Sense amplifier offset search
.param vin=0

* supply the rails, stacked
Vtop vtop 0 {vtop}
Vmid vmid 0 {vdd}

* hold the bit lines near vtop
* Each line is about 20 fF behind 20 kohm, so it settles between steps and
* still takes the kickback of the amplifier as a floating bit line would.
Vbl bl_src 0 {vtop - 0.5*(abs(vin) - vin)}
Vblb blb_src 0 {vtop - 0.5*(abs(vin) + vin)}
Rbl bl_src bl0 20k
Rblb blb_src blb0 20k
Cbl bl0 vmid 20f
Cblb blb0 vmid 20f

* select column 0
Xmux bl0 blb0 vtop vtop vtop vtop vtop vtop vtop vmid vmid vmid vmid vtop vtop vtop dl dlb vmid vtop col_mux
Cw_dl dl vmid 4f
Cw_dlb dlb vmid 4f

* drive sae through a top-domain kit buffer, loaded like the other amplifiers
Vsae sae_src vmid pwl(0 0 8n 0 8.1n {vdd})
Xsae_drv sae_src vmid vmid vtop vtop sae sky130_fd_sc_hd__buf_2
Cw_sae sae vmid 30f

* sense, with dout loaded like a down crossing input
Xsense dl dlb sae dout vmid vtop sense_amp
Cload_dout dout vmid 5f

.control
let lo = -0.06
let hi = 0.06
let step = 0
echo "searching the decision point over +-60 mV"
repeat 10
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 10p 10n
  let last = length(time) - 1
  let decided_one = v(dout)[last] gt (v(vmid)[last] + v(vtop)[last])/2
  if decided_one
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
  let mid_mv = mid*1000
  echo "step $&step: vin = $&mid_mv mV, dout = $&decided_one"
  destroy all
end
let offset = 500*(lo + hi)
echo "offset_mv = $&offset"
.endc
.end
