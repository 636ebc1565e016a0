# Ripple testbench and d_cosim

The first ripple testbench ran the reads twice in one deck, with 100 mV of mid-rail ripple and then with none, through `alterparam` and `reset`. The second transient failed at ss with "mismatched XSPICE/co-simulator input counts: 13/0", because the d_cosim instance of the controller does not come back after `reset`, so no figure was produced.

The testbench now runs one transient. The mid-rail is clean for the first nine toggling reads and carries 100 mV peak-to-peak from 260 ns, a clock edge, so the next ten reads step through one ripple period of 200 ns. The figure is the largest departure of a rippled read's access from the slowest clean access, in either direction, as a share of the clean access. Every measure in the loop starts from 1 s, so a measure that fails makes the figure fail instead of reusing the previous read's time.
