# Read access in the checkerboard runs

Read access, the bitline differential at sense enable and flat access are taken from the checkerboard runs, which read 16 words on rows 0 and 15 in each mode. The access testbenches that measured them before read only two words, on rows 5 and 10, and were removed. stacksram/access.py measures every read: access runs from the clock's mid-level to the last mid-level crossing of each dout pin that must change before the word is sampled, and the differential is bl minus blb of the selected column at the mid-level of sae, signed by the data read. A read whose pin ends on the wrong side, or whose sense enable does not rise, fails the run.

The checkerboard deck was run with the new measurement at tt and ss (development runs of 2026-12-22, before the sense amplifier gained its x-node holds) and compared with the access testbench in the CI run of 2026-12-22:

| figure | tt, access testbench | tt, checkerboard | ss, access testbench | ss, checkerboard |
|---|---|---|---|---|
| read access (ns) | 4.76 | 4.753 | 7.89 | 7.904 |
| bitline differential (mV) | 256 | 254.3 | 257 | 256.5 |

The checkerboard's reads give an access no shorter than the access testbench at ss, where the row is closest to its limit, and within 10 ps of it at tt. Flat mode was not compared in these runs. Half of its reads leave every pin where it was and give no access figure. The slowest read at ss is row 15, column 1, after a read of row 0.
