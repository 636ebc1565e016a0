# Column multiplexer data-line lag

A read passes the bit line to the data line through the PMOS of the selected transmission gate, since the NMOS has no gate drive near vtop. With 0.84 um PMOS the data line, about 20 fF with the amplifier's input pair, the write driver and the other three columns' junctions, lagged the bit line by roughly 50 ps. At the bit line slope of a read this cost more than half of the differential at the amplifier (35 mV on the data lines against 113 mV on the bit lines in the first column-group run at tt). The PMOS is now 1.68 um, and the data lines carry about 70% of the bit line differential at sae (231 mV against 325 mV at tt, 201 mV against 291 mV at ss, read of 0).
