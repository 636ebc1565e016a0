# Ripple testbench and d_cosim

The first ripple testbench ran the reads twice in one deck, with 100 mV of mid-rail ripple and then with none, through `alterparam` and `reset`. The second transient failed at ss with "mismatched XSPICE/co-simulator input counts: 13/0", because the d_cosim instance of the controller does not come back after `reset`, so no figure was produced.

The testbench now runs one transient. The mid-rail is clean for the first nine toggling reads and carries 100 mV peak-to-peak from 260 ns, a clock edge, so the next ten reads step through one ripple period of 200 ns. The figure is the largest departure of a rippled read's access from the slowest clean access, in either direction, as a share of the clean access. Every measure in the loop starts from 1 s, so a measure that fails makes the figure fail instead of reusing the previous read's time.

The rippled reads need a clean reference, not nine of them. With the resized crossing cells the run at ss did not finish within 30 minutes, so the clean part is now four reads after the first, two of each word (every output bit timed rising and falling), and the ripple starts at 160 ns. The ten rippled reads over one period are unchanged. That takes the run from 22 to 17 cycles.
