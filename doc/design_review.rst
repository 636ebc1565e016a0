Design review
=============

The architecture was reviewed before design work by reviewers who had only the
specification, the locked limits, the architecture and the reference paper. They
worked concrete cases by hand and reported faults that they could show. A second
reading of the architecture added the cases C1 to C3. The table keeps each
finding, its fix, and the bench or run that covers it. Figures quoted here come
from the runs named in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tt, 1.80 V, stacked, fall of act: the idle shield drain rests at vtop and
       meets its turn-on with VDD plus a threshold across it (2.25 V by hand).
       The down shifter's shield PMOS is the mirror case.
     - fatal
     - The crossing is built and measured alone first, and each cure is a
       recorded attempt in the crossing stress notes under doc/notes. The
       terminal-voltage limit is never eased; it stays unmet in signoff/pending
       with its best figure until an attempt meets it.
     - crossing bench (make crossing): attempt 1 peaks at 2.36 V to 2.54 V,
       attempt 2 (MIM coupling from shield source to drain) at most 1.917 V at
       every corner; stress bench on the macro, row terminal_voltage
   * - R2
     - ff, 1.80 V, flat to stacked with the clock stopped: the bypass stays on
       until the detector fires near vmid = 0.35 V, when vtop is 2.18 V.
     - fatal
     - A clamp between the bypass and the receiving gate (PMOS with its gate at
       vmid for up crossings, NMOS with its gate at vdd for down crossings), the
       node between them held at vmid when stacked, and a restorer in the
       receiving domain.
     - crossing bench mode changes (under the limit at every corner with
       attempt 2), stress bench, checker at flat = 1 (no error at any corner
       in the CI run)
   * - R3
     - ss, 1.62 V, -40 C: the only pull-down of a latch node is a clamp that
       stops at vmid + 0.85 V, so the latch cannot flip.
     - fatal
     - PMOS pull-downs driven from the shield nodes, and LVT PMOS for clamp,
       pull-down and latch.
     - crossing bench: the latch flips at tt, ss, ff, sf and fs; access at ss
       6.22 ns and at sf 5.67 ns in the CI run
   * - R4
     - ss, a write to row 15 and then a read of row 0: stale wr and row bits
       open the old wordline and pull a bitline.
     - fatal
     - Wordline, write-driver and replica enables come from act delayed in the
       top domain by more than the crossing skew and predecode (en_d in the row
       decoder). The delay acts on the rising edge only, so en_d falls one gate
       after act.
     - checker bench (rows 0 and 15 alternate); enable_margin_ns of the access
       bench, 0.57 ns (ff) to 1.58 ns (ss) in the CI run
   * - R5
     - ss: flop clock-to-output and buffer exceed the 0.6 ns first budgeted, and
       default XSPICE bridges add up to 1.8 ns.
     - serious
     - Clock to act budgeted at 1.0 ns. Every bridge takes 1 ps except the
       registered outputs, which carry the slow-corner clock-to-output and slew
       of sky130_fd_sc_hd__dfxtp_1.
     - clock_to_act_ns of the access bench, 0.35 ns (ff) to 0.71 ns (ss) in
       the CI run
   * - R6
     - The bench table held about 850 cycle-equivalents against the CI time.
     - serious
     - Each bench is cut to the cycles that its row needs and has its own
       time-out. The CPU of a cycle and of each bench is measured and recorded.
     - README run-cost table, .ci/run prints its time
   * - R7
     - The 0.8 ns for precharge release, decode and wordline rise leaves about
       50 ps for skew between act and the address.
     - minor
     - Covered by the enable delay of R4.
     - as R4
   * - R8
     - With R1 open, a planted missing-keeper fault cannot be told from a
       healthy cell.
     - serious
     - Faults aim only at rows that pass. The missing-keeper fault is replaced
       by a wordline enable taken from act without the delay.
     - planned faults in signoff/pending until their rows pass
   * - C1
     - Stacked, clock stopped high after a write: act and wr stay high and the
       bitlines float. A mode change then moves the output muxes to bypass nodes
       held at vmid, so act falls and rises again and a second write can hit a
       wrong row.
     - fatal
     - act comes from a kit clock gate and a kit-cell limiter that clears it a
       fixed time after it rises, whatever the clock level, so precharge is on
       and the wordlines are off while the clock is stopped.
     - stress bench: stacked to flat with the clock stopped high after a write,
       flat to stacked with it stopped low, read back after each; every word
       reads back at tt, ff and fs, and the held output is wrong for a time
       after the return to stacked at ss and sf (open, see signoff/pending)
   * - C2
     - act from a clock gate arrives earlier than the registered row, data and
       wr, which the benches gave one flop delay, so a write can open the
       previous row.
     - fatal
     - act comes from the clock gate at transistor level (its earliest), the
       registered outputs carry the slow-corner clock-to-output at every corner
       (their latest), and the enable delay is sized against that skew.
     - enable_margin_ns of the access bench at every corner (smallest 0.52 ns,
       flat at ff), checker
   * - C3
     - Flat, ss, 1.62 V, -40 C: the up clamp PMOS with its gate at 0 V pulls the
       receiving gate down only to about abs(Vtp), near the receiver's trip
       point, and the keeper restores only after a trip.
     - serious
     - Both polarities pass through clamps into a cross-coupled restorer, so the
       side that arrives high pulls the other to the rail; mirrored for down
       crossings.
     - crossing bench in flat mode at ss, checker at flat = 1 and access_flat
       at every corner in the CI run
