Design review
=============

The plan was reviewed before design work by reading and arithmetic, with no
simulation, and then fixed. The table keeps each failing case that held, the
fix, and the test or run that covers it. A case marked open has no covering
run yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 16

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - The sequencer was clocked only through an output stage on the medium
       pair, still at 0 V, and the ladder clock came from the sequencer, so
       the rails never rose.
     - The state register resets to START, and the output buffer's input
       stage runs on VDDH until LOCK, so the sequencer and the ladder run from
       the first fe edge.
     - handoff bench from 0 V rails (open)
   * - R2
     - critical
     - With the derived rails at 0 V the P switch conducts in START through a
       forward-biased drain junction and 0.6 V of gate drive, leaving less
       than Rm of negative resistance.
     - The P switch and its gate drivers sit in n-wells at VDDH, and a VDDH
       pull-up holds the P gate high while DRIVE_EN is low.
     - startup bench (rneg_kohm with the core and every derived rail at 0 V)
   * - R3
     - critical
     - A pulse T/16 from the peak with k = 0.7 at 1.3 V swings 207 mVpp.
     - Pulse centres within T/32 of the XOUT extremes and k from 0.3 to 0.6.
     - steady bench prints pp_offset_pct and pn_offset_pct, dll bench
   * - R4
     - major
     - A half-period lock fits the line to the fe high time, so an offset
       moves the N pulse by tens of degrees.
     - The line locks over a whole period from one rising fe edge to the next,
       and both pulses are timed from the rising edge.
     - dll bench, steady bench
   * - R5
     - major
     - At the lowest qualification swing a 15 mV front-end offset puts CLK
       duty below 40 %.
     - Front-end offset below 10 mV and a qualification swing of 85 to
       115 mVpp.
     - handoff mismatch rows (open)
   * - R6
     - major
     - The handoff bench could not reach two DLL bursts within 100 cycles.
     - Qualification counts both fe edges and the first burst starts at
       handoff.
     - handoff bench (open)
   * - R7
     - major
     - EN low as an asynchronous reset cut the last CLK high phase short.
     - PD alone resets asynchronously. In RUN, EN is synchronised on the
       falling clock edge and clears CLK_VALID there.
     - sequencer bench (clk_valid_last_high_whole), handoff bench (open)
   * - R8
     - major
     - A missed fe edge could not restart qualification.
     - A retriggerable gap timer on VDDH restarts it after 0.7 to 1.3 periods
       with no edge.
     - gaptimer bench
   * - R9
     - major
     - The ladder droops 21 mV and 38 mV at fe/8 with the reference design's
       capacitors.
     - 75 pF and 78 pF flying capacitors and 100 pF on each inner rail.
     - steady bench prints low_span_mv and medium_span_mv, ladder bench
   * - R10
     - major
     - Gear integration damps the crystal, and a large macro overruns the run
       budget.
     - Trapezoidal integration with a T/500 step, and the sequencer may run
       under d_cosim in every run but steady. The starved stages also need a
       charge tolerance of 1e-18 C (doc/failures.rst).
     - CPU time of each run in the README; a whole-macro cycle costs about a
       CPU minute, so the 100-cycle runs overrun (open)
   * - R11
     - minor
     - The output buffer's share did not cover the CLK load and the
       sequencer's clock pins.
     - The sequencer clock passes one kit buffer on VDDD, and the output
       buffer is budgeted at 2.5 nW.
     - steady bench (sequencer_nw)
   * - R12
     - minor
     - The XIN bias to mid pulled XIN toward 0 V in START, when mid is not yet
       up.
     - The XIN bias is connected from SETTLE on.
     - startup bench (XIN bias off)
   * - R13
     - major
     - A handoff bench preset well above qualification hides a front end that
       hands over at 60 mVpp.
     - The handoff bench bisects its own qualification swing and starts 0.2 %
       below it, and the front end has a deliberate threshold on VDDH.
     - frontend bench (qualify_mvpp), handoff bench (open)
   * - R14
     - major
     - The state register can power up in RUN with no clock, and EN cannot
       leave it.
     - PD must be high while VDDH and VDDD rise, and the reset test starts
       from unknown state with that sequence.
     - logic bench, Icarus reset test (bench/logic/reset_tb.sv)
   * - R15
     - major
     - The rails are far from final after a few ladder cycles, so a front end
       moved early loses its trip point.
     - The ladder runs at fe until handoff, and the front end moves at LOCK,
       after 40 ladder cycles.
     - ladder bench (rail centre within 10 mV after 40 cycles from 0 V at
       every corner)
   * - R16
     - major
     - A front end biased by the medium rails alone has no gain at the slow
       corner.
     - On the medium pair its current is set by the delay line's bias.
     - frontend bench (medium_min_mvpp) at every corner (open, the bench
       runs on VDDH only)
   * - R17
     - major
     - Mismatch, the move and the handoff step together give 38.8 % duty at
       the lowest qualification swing.
     - The error budget is split 7, 3 and 3 mV, and the self-bias settles
       within 2 cycles of the move.
     - handoff mismatch rows (open)
   * - R18
     - major
     - A separate front-end deck draws other mismatch than the macro deck.
     - The bisection runs short transients of the macro deck itself.
     - handoff bench (open)
   * - R19
     - critical
     - From the RUN preset the macro gave FE on 5 cycles of 100, and before
       the front end's last rework FE came 4 us late behind stages starved
       at 0.16 nA. The delay-line bench drives FE from a source and could not
       see it.
     - The front end's stages copy the line's own header and footer, so its
       delay is a near-constant number of cells that the taps absorb.
     - steady bench (cycle_errors, pn_offset_pct, pp_offset_pct at every
       corner), frontend bench (delay_cells at 80, 160 and 240 mVpp)
   * - R20
     - major
     - The Pierce pair biased both pins about 58 mV under VDDH/2, so XOUT's
       DC stepped at handoff and the front end's pseudo-resistor passed
       XIN's later drift.
     - Trip point within 5 mV of VDDH/2, and an input bias that follows
       XIN's DC.
     - startup bench (trip_error_mv), frontend bench (input_error_mv),
       handoff bench (xout_dc_mv, open)
   * - R21
     - major
     - With the hold node precharged to VSSM the line's V-to-I device drew
       microamps from the medium pair in START.
     - The V-to-I branch is capped just above the fast corner's lock current,
       and the ladder benches load the rails with the blocks' own currents.
     - dll bench (dll_start_na, dll_locked_na, lock_cycles), ladder bench,
       model bench
   * - R22
     - major
     - The model took the front end's delay, qualification swing and
       medium-pair floor and the gap trip as numbers written in the script.
     - The model bench takes them from the front-end and gap-timer decks at
       the same corner.
     - model bench
   * - R23
     - minor
     - k of the P switch was 0.625 at fast and 0.307 at slow.
     - The P switch is lengthened and k is printed at each corner.
     - model bench (k_p, k_n)
   * - R24, R26
     - critical
     - Whole-macro runs cost 25 to 32 CPU s a RUN cycle and 100 in START.
     - A 100-cycle RUN run at most 12 CPU s a cycle, measured before the
       step settings are fixed, and a front end with few MOS and steep edges.
     - cpu_s and points_per_cycle of every whole-macro bench, CI time
   * - R25
     - minor
     - Whole-macro figures came from an older tree and with 1e15 ohm node
       shunts that add 27 % to the crystal's loss.
     - Figures name their commit and run, and no deck with the crystal sets
       rshunt.
     - README, bench/macro.inc
   * - R27
     - major
     - A 0.2 % preset takes up to 13.9 cycles to qualify at 150 kOhm.
     - Preset 0.1 % below, bisection to 0.02 %.
     - handoff bench (open)
   * - R28
     - major
     - No precharge level keeps the line's current low at fast and still
       locks the slow corner within 16 cycles.
     - Precharge at VSSM with the V-to-I branch capped.
     - dll bench (lock_cycles at every corner, dll_start_na)
   * - R29
     - major
     - Re-settling the front end's bias once per burst leaves 6 to 13 mV of
       XIN drift over the held cycles.
     - A continuous input time constant of at most 1.9 cycles.
     - frontend bench (input_error_mv over a ramp of 1.6 mV a cycle)
   * - R30
     - major
     - A 10 mV trip-point error reaches 4.9 mV at XIN, 61 % duty in all.
     - Trip point within 5 mV of VDDH/2, XOUT's DC held within 8 mV of mid at
       the end of LOCK.
     - startup bench (trip_error_mv), handoff bench (xout_dc_mv, open)
   * - R31
     - major
     - After power-down the start-up inverter steps XIN's DC by up to 0.5 V
       after enable, and FE stayed silent for 41 cycles at slow.
     - Input returned to a trip-point replica by matched kicked switches.
     - frontend_cold bench (start_cycles)
