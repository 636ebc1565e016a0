# Cell interfaces

Every leaf block is one subcircuit in `cells/NAME.spice`, and the levels above it (column group, array, macro) are plain SPICE files in `levels/`. The ports below are fixed, because the levels and the testbenches instantiate the cells by position.

## Domains and bodies

| domain | rails | NMOS body | PMOS body |
|---|---|---|---|
| bottom | vss .. vdd | vss | vdd |
| top | vmid .. vtop | vmid (isolated p-well in deep n-well) | vtop |

A crossing cell holds devices of both domains, and its shield and clamp devices have their own wells as drawn in the cell. In flat mode vmid is 0 V and vtop is VDD, so both domains run from 0 V to VDD.

## Ports

| cell | ports, in order | notes |
|---|---|---|
| bitcell | `bl blb wl vmid vtop` | 6T, logic-rule sizes |
| precharge | `bl blb pch_b vmid vtop` | pch_b low precharges and equalizes to vtop |
| col_mux | `bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b dl dlb vmid vtop` | 4:1 transmission gates, one-hot select |
| write_driver | `dl dlb din wle wr vmid vtop` | while wle and wr are high, pulls dl to vmid for din low, dlb for din high |
| sense_amp | `dl dlb sae dout vmid vtop` | latch type, fires on the rise of sae, dout held until the next read |
| replica | `wle en_d wr pch_b sae done vmid vtop` | replica column; sae rises on a read, done ends the wordline pulse of a read or a write |
| row_decoder | `act row0 row1 row2 row3 col0 col1 done wl0 .. wl15 wle en_d pch_b cs0 cs1 cs2 cs3 cs0_b cs1_b cs2_b cs3_b vmid vtop` | predecoders, wordline drivers, enable delay and column select |
| ls_up | `in out stk stk_b stk_t stk_tb vss vdd vmid vtop` | in bottom, out top |
| ls_dn | `in out stk stk_b stk_t stk_tb vss vdd vmid vtop` | in top, out bottom |
| mode_detect | `stk stk_b stk_t stk_tb vss vdd vmid vtop` | stk high when stacked (bottom), stk_t high when stacked (top) |
| decap | `vss vmid vtop` | vtop to vmid and vmid to vss |

## Top-domain sequence

| signal | source | meaning |
|---|---|---|
| act | ls_up of the controller's act | high for an access, low while precharging |
| pch_b | row_decoder, buffered act | low precharges every bitline and the replica bitline |
| en_d | row_decoder, act after the enable delay | later than the last static crossing at every corner |
| wle | row_decoder, en_d and not done | the wordline pulse, also the replica wordline and the write enable |
| sae | replica | the read's sense enable |
| done | replica | ends wle: replica bitline on a read, a fixed delay of en_d on a write; low again once act falls |

## Device conventions

- Junction areas on every MOS: ad = as = 0.29 W, pd = ps = 2 (W + 0.29), in um and um2 (the kit sets scale to 1 um).
- Wire loads are capacitors named `Cw_NET`, inside a leaf for its own nets and in the levels for the nets between blocks. A drawn leaf (ls_up, ls_dn) has none, and is simulated from its extracted layout.
- Matched devices are separate instances, never `m` copies, so that each draws its own mismatch.
