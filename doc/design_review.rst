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

Review of the first macro
-------------------------

The first macro was read as netlists and testbenches, and its crossing cell was
run alone on new cases. The findings D1 to D8 and their repairs follow. Figures
are from the schematic with estimated wire loads, from the runs named in the
last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - ss, flat, ls_up latch started wrong with its input high: it stays wrong
       for 200 ns and draws 28 uA from vtop, because the PMOS pull-downs and
       clamps lose their gate drive when vmid is 0 V.
     - serious
     - Flat-mode NMOS pull-downs on each latch node, gated by the restored
       bypass nodes, which rest at vmid whenever stacked (crossing stress
       attempt 3).
     - crossing_flat testbench, both latches started wrong in flat mode, rows
       crossing_flat_wrong_start (met at every corner) and
       crossing_flat_terminal_v (missed at three corners, see F3 below)
   * - D2
     - tt, stacked, a 4 ns edge at the cell input: the ls_dn shield reaches
       2.135 V, and slower edges 2.27 V (ls_up) and 2.46 V (ls_dn, ss), because
       the coupling capacitor of attempt 2 moved an idle shield drain only
       during a fast edge.
     - serious
     - The capacitor now couples each drive node to its latch node and holds
       VDD in both states, and a regenerative input stage squares the drive
       edge. On the schematic no transition bound was needed (at most 1.946 V).
       The drawn cells give 1.982 V at tt with a 100 ns edge, and three recorded
       attempts did not bring that under without slowing read access past its
       limit. The cell therefore has a maximum input transition of 3 ns, which
       the sweep holds up to 10 ns at every corner (at most 1.973 V), and the
       macro's crossing inputs switch within 0.14 ns to 0.25 ns.
     - crossing_edge testbench, rows crossing_edge_bound_terminal_v (to 10 ns)
       and crossing_edge_errors, and crossing_edge_terminal_v (to 100 ns,
       pending); stress testbench, row crossing_input_edge
   * - D3
     - tt, alternating reads and writes: the coupling capacitors take 120 fC per
       ls_up edge, 44 uA of 173.9 uA.
     - serious
     - The capacitor holds VDD in both rest states, so an edge moves no net
       charge through it; about 74 fC per ls_up edge against 172 fC. The
       column periphery, the controller's data register, the ls_up output
       inverter and the precharge drive were cut as well (top-rail current
       note).
     - current testbench, row top_rail_current (119.64 uA at tt on the
       schematic, 148.1 uA with the drawn cells, pending); crossing_charge
       testbench
   * - D4
     - sf, stress testbench: the operating point puts vmid near 3.1 V at 0 ns.
     - serious
     - Every macro testbench starts from a held state on every latch (mode
       detector, crossings, sense-amplifier hold latches, replica and array
       cells), and its post step fails when a rail at 0 s is more than 50 mV
       off its source. The replica's twelve load cells were missed at first and
       the operating point left them balanced at 2.49 V at tt; they now start
       at 0 like the array cells. The state is held by conductances that are
       released over the first 10 ps, which cost far less operating-point time
       than .ic lines (Transient options of the macro testbenches, The
       operating point).
     - every macro testbench (stacksram.rails); the stress testbench at sf
       started with vmid 0.1 mV off its source
   * - D5
     - tt, a falling address with wle low: the NAND3 stack nodes float 0.5 V
       below vmid and the top NMOS sees 2.23 V; kit dlygate4sd3_1 2.13 V,
       dlclkp_1 2.12 V, and2b_1 and the column-select NAND2 2.06 V.
     - serious
     - Keepers to vmid on every stack node of the row decoder's gates, an
       enable delay of short switches with the long device on the rail side,
       and a project cell in place of the kit cells of the act path.
     - stress testbench, row terminal_voltage; the decoder alone stays at
       1.955 V at tt and the controller alone at 1.893 V
   * - D6
     - The stress scan skips sky130_fd_pr__special_nfet_01v8 inside dlclkp_1.
     - serious
     - The scan reads every thin-oxide MOS model of the kit and fails on a kit
       device or MOS model it does not know.
     - unit tests of the scan (special device read, unknown device fails)
   * - D7
     - ss and sf, reads after the return to stacked: six bits read 1 where 0
       was stored.
     - serious
     - Cause found in the waveforms of the macro as it stood: while the rails
       rose with the clock stopped, every up crossing still selected its
       bypass, whose VDD level fell below the top output inverter's threshold
       once vmid passed VDD/2, so every up output read 1 and the array took an
       access that wrote 1111. The mode detector now selects the shifter below
       VDD/2. The change to flat then corrupted a word at every corner
       instead, until each crossing took ordered selects for its sending and
       receiving side (Review of the ordered mode selects). The stress
       testbench now reads every word back at every corner.
     - stress testbench, row stress_readback; crossing testbench, row
       crossing_mode_change
   * - D8
     - Bypass clamp and restore nodes, decoder stack and predecode nodes carry
       no wire load.
     - minor
     - Estimates added on every internal net of the crossing cells and the
       row decoder.
     - crossing and stress testbenches

Review of the crossing cell, attempt 3
--------------------------------------

The next crossing cell was reviewed before it went into the macro, by a review
that had only the specification, the architecture and the cell, and that ran
the cell alone on testbenches of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - An ordinary rising input edge, stacked, 1.80 V, -40 C, vmid 10 mV high
       and vtop - vmid at VDD + 30 mV: the ls_up shield drain lags the falling
       latch node by 0.1 V and the shield reaches 2.018 V at ss (1.951 V at tt
       with nominal rails).
     - fatal
     - A 2 by 2 um MIM capacitor from each ls_up shield drain to its drive
       node (attempt 4). The same case gives 1.928 V at ss.
     - crossing, crossing_edge and crossing_mismatch testbenches, which apply
       the worst rail difference themselves; make corners at ss, 1.80 V, -40 C
   * - F2
     - A latch forced wrong while stacked and released: vtop against 0 V across
       shield and clamp until it turns, 3.2 V at tt.
     - serious
     - None yet. The correction is left out of the stress figure and printed
       as recovery_terminal_v. A latch can start wrong while stacked only
       after a start-up or a disturbed mode change; the start-up testbench
       reads back in both modes, but no testbench yet shows the latches
       coming up right when the rails ramp from zero.
     - crossing testbench, recovery_terminal_v; startup testbench
   * - F3
     - A latch started wrong while flat at 1.80 V: the latch swing couples back
       through the 130 fF capacitor and pushes the drive node 0.23 V past its
       rail (2.05 V at ff).
     - serious
     - Not repaired.
     - crossing_flat testbench, row crossing_flat_terminal_v (pending)
   * - F4
     - A runt input pulse of 220 ps into ls_up gives a partial drive pulse, and
       a latch node undershoots to 1.989 V across the latch PMOS at tt.
     - minor
     - None. Every crossing input comes from a register through a kit buffer,
       except act, whose pulses last several nanoseconds.
     - not covered by a testbench

Review of a proposed access hold-off
------------------------------------

A hold-off of every access for a fixed delay after the top detector half
switches was proposed as a cure for the word corrupted during a mode change,
and reviewed before it was built. It was not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Change to flat, tt and ss: while the top half is flat and the bottom
       half still stacked, every up output is forced high, for 20 ns at tt and
       70 ns at ss, longer than the hold-off, so the access opens with every
       input at 1.
     - fatal
     - Change dropped. The halves must be ordered for each cell's sending and
       receiving side instead.
     - crossing testbench, row crossing_mode_change (pending)
   * - G2
     - ff, bottom half first: the output mux hands over to a restore node still
       held at vmid before stk_t has fallen, so the glitch passes the gate.
     - fatal
     - Change dropped. The restore holders must release before the mux moves.
     - as G1
   * - G3
     - Clock stopped high: after every top-half switch the hold-off ends and
       launches a new access partway through the ramp.
     - serious
     - Change dropped.
     - as G1
   * - G4
     - Change to flat, tt: the crossings drive about 1.1 mA from vdd into vmid
       through the bypass holders and clamps while both halves read stacked,
       which lifts vmid 0.18 V above its source.
     - minor
     - Open in the present cell.
     - stress testbench (vmid is saved)

Review of the crossing cell resized for its drawn wiring
--------------------------------------------------------

The first resize of the drawn cells took drive_pos from input_b, doubled XI1,
and enlarged the latch capacitors to 9 um and the shield-gated pull-downs to
0.7 um. It was reviewed by a review that had only the specification, the
architecture and the two changed schematics, and that ran them alone with wire
loads of its own choosing (latch and shield loads to ground, drive loads of
30 fF).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - An ordinary rising input edge into ls_up, stacked, tt: with XI1 at
       2/4 um, drive_neg falls in 112 ps and the shield drain, loaded with
       5 fF to ground, lags it, so the shield NMOS reaches 2.016 V drain-source
       (2.007 V at fs). Input edges of 4 ns and 50 ns gave 2.010 V and
       1.997 V. With XI1 at 1/2 um the fast edge gave 1.976 V.
     - serious
     - XI1 is 1.25/2.5 um and drive_pos comes from sense through XSB. The
       extracted pair, whose shield wiring couples mostly to its own latch
       node, is judged instead of ground loads.
     - crossing_pair testbench (signoff/crossing.toml), crossing and
       crossing_edge testbenches
   * - H2
     - The comments claimed that both drives move together. On a rising input
       drive_pos had a 10-90 % edge of 370 ps against 112 ps for drive_neg and
       lagged it by 70 ps.
     - minor
     - The comments now say that drive_pos lags drive_neg by one light stage.
     - none needed
   * - H3
     - A latch started wrong while stacked, ss: the clamp and the pull-down of
       the wrong side of ls_up hold 3.02 V for 2.4 ns before the latch turns,
       and the ls_dn shield 2.96 V for 1.8 ns.
     - serious
     - None, as F2.
     - crossing testbench, recovery_terminal_v
   * - H4
     - A latch started wrong in flat mode, ls_up, fs: the latch node's fall
       kicks drive_pos to -0.20 V through the 165 fF capacitor, 2.000 V on the
       shield's gate-source and XI2N drain-gate.
     - minor
     - None, as F3.
     - crossing_flat testbench, row crossing_flat_terminal_v (pending)
   * - H5
     - Top-rail charge per edge at tt, estimated from one cell toggling every
       cycle: about 11 uA for each up crossing at 50 MHz, so the 40 uA line of
       the budget covers three or four such crossings.
     - serious
     - None yet.
     - current testbench, row top_rail_current (pending)

The review also ran slow input edges to 50 ns, mode changes at tt with a low
input, the flat bypass at ss and a latch started wrong in flat mode at ss, and
found no fault there. It did not run mismatch, ripple, ls_dn at ff, edges over
50 ns, mode changes at other corners or with a high input, or the extracted
netlists.

Review of the ordered mode selects
----------------------------------

Each crossing now takes its own selects for its sending side, its receiving
side's holders and its output mux, and the mode detector gives them in order
(mode detector notes, Ordered selects for each side). Before it was built, the
change was reviewed by a review that had only the specification, the
architecture, the proposal and the three cells. The proposal then had three
threshold stages in each half. The review tested the cells with ideal ordered
selects and its own candidate stages, in runs of its own. Its findings and what
was done follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Between the sending side's opening and the receiving side's release, a
       clamp passes a high into a node that its holder pulls to the rail, with
       its source junction forward-biased by up to 0.78 V, 27 uA a crossing at
       tt and 40 uA at ff, 85 C, which could lift vmid past the hysteresis of
       the detector.
     - serious
     - Clamp holders of a short switch in series with a weak device that is
       always on (L 4 um), which gives way to the clamp. The crossing
       testbench with four crossings and the detector draws 35 uA to 49 uA
       from vdd in that window at tt and ff, and in the stress testbench every
       select of the macro switches exactly once in each mode change at every
       corner (development runs of 2026-12-22).
     - crossing testbench; mode_detect testbench, row mode_select_edges
   * - P2
     - The spacing of the thresholds was set on DC trip points. The stages lag
       the ramp, and with a 50 ns mode change at fs, 85 C, a candidate pair
       tripped out of order.
     - serious
     - Two stages a half instead of three: an early stage for the sending
       side, well above the late stages of both halves, and the late stage
       with a delay of about 4 ns to 13 ns between release and mux. The order
       is measured on the edges of a transient with the regulator's ripple,
       not on DC trip points.
     - mode_detect testbench, row mode_order (at least 3 ns at every corner),
       and the same testbench with 100 ns and 50 ns ramps (development runs)
   * - P3
     - A 10 ns mode change puts 2.069 V on ls_up's output stage and 2.050 V on
       XDP and XCP at tt, because the latch nodes lag the rails through their
       capacitors. At 30 ns the peak is 1.91 V. This predates the change.
     - serious
     - Not repaired. The macro is verified with mode changes of 0.5 us, the
       longest that the specification allows, and the order of the selects
       down to 50 ns. Listed in signoff/pending.
     - none for changes under 0.5 us
   * - P4
     - The proposed windows of the three thresholds left 50 mV between
       neighbours.
     - minor
     - Dropped with the middle stage (P2).
     - mode_detect testbench
   * - P5
     - The up cell is tightest at sf, -40 C, 1.62 V and the down cell at fs,
       85 C, 1.80 V, and the top stages' hysteresis ranged from 16 mV to
       530 mV.
     - serious
     - Both corners are sign-off corners. The early stages have 30 mV to
       120 mV of hysteresis over the corners.
     - mode_detect and crossing testbenches at every corner
   * - P6
     - Return to stacked, ff, 85 C, input high: sel enables ls_dn's output NAND
       and moves its mux at once, and dout dips to 0.39 V for 0.16 ns.
     - minor
     - Not repaired. The clock is stopped during a mode change, so no access
       or data is lost. Listed in signoff/pending.
     - none
   * - P7
     - fs, 85 C: leakage of the top late stage's 8 um LVT PMOS sets its
       falling threshold as low as 51 mV, close to the ripple and the flat
       current's drop on vmid.
     - minor
     - Not repaired (a threshold of the late stage, unchanged here). Listed in
       signoff/pending.
     - mode_detect testbench prints the level of every edge

The review found the order of snd, rel and sel to repair both faults of the
mode change: with ideal ordered selects, no output went wrong in either
direction at tt, ff, 85 C and ss, -40 C with 0.5 us ramps, nor at tt and ss
with 30 ns ramps, and every node was driven or held in every window.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Stacked read at 1.80 V, -40 C: a sense amplifier's x node floats 0.22 V
       below vmid, putting 1.998 V across the off latch NMOS.
     - minor
     - Holds on x1 and x2 after the decision, opened by sae.
     - row cold_read_array_terminal_v
   * - S2
     - 1.80 V, -40 C: input edges kick lightly loaded outputs of the enable
       delay and the act gate 0.18 V past their rail (1.981 V).
     - minor
     - Own gate loads on those outputs; eight delay stages for twelve.
     - cold_select rows
