# Stale output bits after a return to stacked mode at ss

## Failing case

The stress testbench at ss (1.62 V, -40 C, CI run of 2026-12-20) reads a word in flat mode, holds the clock low while the rails return to stacked, and reads again. Three bits came back wrong, and the contents were intact.

| read | mode | row, col | seen | expected |
|---|---|---|---|---|
| 3, sampled after the return to stacked | flat read, held | 0, 0 | 1111 | 1001 |
| 4, first stacked read | stacked | 15, 3 | 1110 | 1010 |
| 6, later read of the same word as read 3 | stacked | 0, 0 | 1001 | 1001 |

At sf the same two reads after the return to stacked failed, and so did the first flat read after the change to flat (row 15, col 3: 1111 against 1010), six bits in all. That run also started from a false operating point (see the note on the macro's terminal voltage). At tt, ff and fs every word read back.

## Cause

The held word changed while the clock was stopped, so the output path, not the array, lost it. When the output mux of ls_dn moves from the bypass back to the shifter, the shifter's latch still holds the state it had before the change to flat, and at ss its shields overturn a latch that holds the wrong state only slowly. Bit 2 read 0 from the sense amplifier in reads 3, 4 and 5, was still 1 at the pin 150 ns after the rails had settled (read 4), and was right 20 ns later (read 5) without an edge on its input. This reading of the waveforms is the likely cause and has not been confirmed on the crossing testbench yet.

## Fix

Not made yet. The shifter's latch must follow a static input at every corner, or be reset to its input while the detector still selects the bypass. The case is kept as the stress testbench's bit_errors figure and stands in signoff/pending until it reads 0 at every corner.
