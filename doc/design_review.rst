Design review
=============

The plan was reviewed before any circuit was drawn, and again by a second
reading of the plan against the specification. Each finding below was worked
through a concrete case. The table keeps the failing case, its severity, what
we changed and the run that covers it. A finding that is not yet covered by a
passing run says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. A code change right after an out edge leaves a differential
       offset that only the leak removes; over a sweep the rising edge lags
       by about 5 codes (largest step 2.7 degrees).
     - serious
     - The phase is the centre of the out pulse. Sweeps hold code 0 for
       40 ns (60 ns at 1.2 GHz, which runs at ss) and measure the second
       cycle after each change. The units move
       20 to 30 ps from the instant where the old and new summing waves
       cross, with one pin timing for every corner (note on the decoder and
       code-change timing). Duty is taken at held codes. Finding L1 below
       shows that the pulse centre still moves with the offset.
     - sweep_1g2, sweep_1g0, sweep_2g0 (pulse-centre windows), the
       step_hold row, tcltest cases of the pulse centre (measure-*)
   * - R2. An empty bus at code 0 and a slow bus at one unit give a 4-code
       jump near code 0 and an early reading at codes 62 and 63.
     - serious
     - Keep-alive sources of 5 units into both pairs of each integrator;
       bus wiring about 0.1 pF.
     - steps at codes 0 to 8 and 55 to 63 of every sweep
   * - R3. An inverter comparator cannot bias at the summing common mode
       (0.9 V at tt).
     - serious
     - sp and sn are AC-coupled through MIM capacitors into self-biased
       inverters.
     - rotate and startup at every corner, duty_2g0 at ss
   * - R4. The common-mode window was computed with half the swing; at ff
       the pairs go into triode near codes 0 and 63.
     - serious
     - C_s about 275 fF with half the current (see S1), geometric band
       currents of 12, 15, 19 and 24 units, CMFB reference from a replica
       of the switching device.
     - the headroom run (pending), sweep_1g2 at ff
   * - R5. The tail stack does not fit at ss, band 3, and quadrant switches
       in the integrating path load the buses.
     - serious
     - Quadrant select moved into the LO path (transmission-gate selector
       ahead of each integrator). Units are a 2u x 2.5u source and two
       0.5u steering switches, Vdsat under 0.15 V.
     - the headroom run (pending), sweep_1g2 at ss
   * - R6. The comparator delay changes with code through the summing slope
       changes at the LO edges.
     - moderate
     - First-stage time constant of 30 ps or less at ss; the model
       interpolates the residuals of about twenty measured codes.
     - sweep_1g2 max_step_deg; model_error_deg once the model exists.
       Still open: the comparator block testbench shows a delay spread of
       16 ps over codes 0 to 62 at tt, about 0.3 degree a code near
       mid-code against the 0.10 degree line of the budget.
   * - R7. CI would take about 535 CPU minutes.
     - serious
     - Model agreement from the sweep_1g2 run itself, model samples on the
       DAC at DC and the core without the decoder, held codes for duty.
     - the note on CPU time of the benches
   * - R8. The locked limits cannot judge the drawn DAC.
     - serious
     - The array gets a configuration of kind analog with its own locked
       limits before it is drawn.
     - signoff run of the array's configuration: DRC and LVS clean,
       unit_spread 1.75 to 2.17 % over 12 samples at tt (extracted with
       wire resistance, commit a94d738)
   * - R9. The HD3 margin ignored the local step around 60 degrees.
     - moderate
     - The step budget applies in full around code 43, and the model takes
       measured phases for codes 38 to 48 at each corner.
     - hd3_reduction once the model exists
   * - R10. Both switching devices go off at the LO crossover at ss.
     - moderate
     - The second restoring inverter is skewed (PMOS four times the NMOS),
       so the gate drives cross above mid-rail; keep-alive holds the tail.
     - steps at codes 0 to 8 of sweep_1g2 at ss

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. The supply budget omits the LO path. At ss, band 3, a switching
       device carries 0.83 mA and the eight pair gates alone cost about
       0.9 mA, so the total is near 2.4 mA against 1.7 mA.
     - serious
     - I_tot, keep-alive, C_s and pair width were halved together (unit
       3 to 6 uA, C_s about 275 fF, pairs 15u), which keeps swing, slope
       and overdrive.
     - supply at tt: 1.30 mA (schematic, whole run of commit 4408980)
   * - S2. Inverters self-biased at their trip point have almost no gain at
       ss, 1.08 V, -40 C.
     - serious
     - Each input is AC-coupled separately to the NMOS and the PMOS gate of
       its first inverter; the NMOS gate is biased from a mirror and the
       PMOS gate through the feedback resistor.
     - the comparator block testbench at ss (comparator design note): a
       first-stage gain of 4.3 at 2 GHz; duty_2g0
   * - S3. The CMFB stability bench can measure a collapsed operating point
       and pass.
     - serious
     - cmfb runs at code 32 with I high and Q low, where both nodes sink
       42 units, and prints the common-mode error of that operating point,
       which its own row bounds.
     - cmfb (phase_margin_deg and cm_error_mv): 98 to 115 degrees and 24
       to 26 mV over the three corners (schematic)
   * - S4. Capacitance-only extraction makes the unit-current error row pass
       for any layout.
     - serious
     - The array netlist used for extracted benches must carry the
       resistance of the vss mesh and the two buses.
     - unit_spread runs on the array extracted with wire resistance (9565
       resistors). The transient benches of the models configuration use
       the capacitance-only extraction, to keep CI within its time.

Review of a DC-coupled comparator input
---------------------------------------

Finding L1 asked for a comparator input with a long memory. The plan put
forward was an NMOS pair on sp and sn with a 40 uA tail from ibc and PMOS
diode loads with half-size cross-coupling, feeding the present difference
stage. A fresh reviewer worked it through scratch runs of the schematic. We
did not build it, and a scratch run with an ideal DC-coupled comparator gave
−3.38 degrees on step_hold at tt (note on the residue of a large code step).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1. No pair width keeps the tail saturated at ss (common mode
       0.744 V) and the pair saturated at ff (1.092 V); a 4u pair leaves
       the tail at 0.133 V against a Vdsat of 0.154 V.
     - serious
     - None at L 0.13 um and 40 uA. Not built.
     - scratch runs of the review
   * - C2. DC gain 1.8 to 3.9 and a −3 dB corner of 0.82 to 1.42 GHz at ss
       (112 to 194 ps against 30 ps); delay moves up to 1.01 ps a code.
     - serious
     - None within the 0.25 mA share. Not built.
     - scratch runs of the review
   * - C3. At ss, 2.0 GHz, code 0 the output duty is 27.7 % with an 8u pair
       and out stops toggling with 2u and 4u pairs.
     - serious
     - Not built.
     - scratch runs of the review
   * - C4. Pair offset reaches the duty directly, about 2 % per mV at tt,
       2.0 GHz, against an input sigma of about 6.7 mV.
     - serious
     - Not built. The AC couplings keep the offset out.
     - scratch runs of the review
   * - C5. With the offset kept, the pulse centre still needs the units
       moved within about 10 ps of the best instant, which moves by 120 ps
       over corners.
     - serious
     - None inside the comparator. step_hold and step_hold_down stay
       unmet after three attempts.
     - step_hold, step_hold_down (pending)
   * - C6. The specification describes a self-biased inverter comparator.
     - moderate
     - The AC-coupled self-biased inverter input stays.
     - none

Findings of later runs
----------------------

These came from runs of the built circuit rather than from a review of the
plan. Each has a design failure note.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1. The fix of R1 assumes that a summing offset moves only the duty.
       The comparator's first stage is AC-coupled with a low band edge of
       140 to 260 MHz, so it forgets an offset within about 1 ns and the
       pulse centre moves by 0.005 degrees per unit and ps of switch timing
       error. A 43-unit step then needs its units moved within 0.7 ps of
       the equal-ramp instant.
     - serious
     - None. A comparator that keeps the offset still needs the units moved
       within about 10 ps of the best instant (C1 to C6 below), and static
       pins without control logic cannot time the move. Out of reach after
       three attempts (note on the residue of a large code step).
     - step_hold and step_hold_down, both pending
   * - L2. The drawn array raised the steps at 1.2 GHz from 1.75 to 1.88
       degrees (schematic array) to 2.05 to 2.16. Its steering gate lines
       ran to the bottom edge, 7.4 to 24 fF by row, so one unit of each
       point-symmetric pair moved late; the 105 fF on each bus adds about
       0.2 degree a step to the static law.
     - serious
     - Gate lines run to the nearer edge on alternate tracks between vss
       shields (18 to 19 fF each, at most 1.3 fF to another unit). The bus
       capacitance stays (note on the larger steps with the drawn array).
     - step_1g2, step_1g0, step_2g0
   * - L3. At ff the switching pair keeps 32 to 40 mV and the loads 55 to
       65 mV above saturation at the DC point, against half the summing
       swing (85 mV), and 21 mV with fast devices at 85 C and 1.08 V.
     - serious
     - Loads of 8u a unit, deep in weak inversion; switching pairs of 6u in
       1u fingers, whose Vgs − Vdsat at the keep-alive current sets the
       window; vcmref at 0.54 of the replica Vgs below vdd. Fast devices at
       1.08 V still leave 82 mV (note on the common-mode window at ff).
     - headroom_pair and headroom_load; headroom_crossed (pending);
       crossed-corner note
   * - L5. At ss and 2.0 GHz the output duty was 52.7 % at code 0 and
       55.0 % at code 43. The differential path holds 50.15 %; the slow
       single-ended edges at cmp (95 ps) widen the pulse in the buffer,
       whose first inverter trips below vdd/2 when cold.
     - serious
     - Buffer as a four-stage taper from a small input, and comparator
       bias resistors of 40 and 100 kohm (less leak of the summing nodes).
       The taper adds 37 to 96 degrees of output delay at 2.0 GHz, which
       L4 now absorbs (note on the output duty at the slow corner).
     - duty_2g0
   * - L4. Measurement windows tied to the lo_ip edge split the pulses at ff,
       where the output sits near 0 degrees.
     - moderate
     - Each window of the sweeps and step benches is written to open an
       eighth of a period before its lo_ip edge and is moved to open 135
       degrees before the settled phase of the bench's first code, which
       the bench reads in an align window. The output delay spans more than
       a period over corners at 2.0 GHz.
     - sweep_1g2 at ff gives a value; tcltest cases measure-1.7 to 1.9,
       measure-3.1 to 3.4, sweep-1.6 and 1.7

Review of the corners work
--------------------------

A review of the design after the corners were closed reran the whole CI
(commit e5dcdb4) and a few block runs of its own. Its findings and what we
did about them:

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1. duty_2g0 at ss with four mismatch samples gave 36.3 to 54.5 %,
       three samples of four outside 50 +- 3 %, code 43 worse than code 0.
     - serious
     - The offsets after the input coupling set the duty, led by the
       difference-stage mirrors and the first stage, and the slow stages
       after them triple it. The comparator and buffer were resized (first
       stage at twice the current, wider difference stage and inverter
       stages, new buffer taper), which took the spread of the block from
       5.7 to 2.1 % rms. Two samples of six still miss at code 43. The rest
       needs a loop that measures the output duty, a change of the
       architecture that is not built (note on the duty cycle with
       mismatch).
     - duty_2g0_mismatch with `make duty-mismatch` (pending), duty_2g0,
       hd3_reduction (pending)
   * - M2. In the bias block at ss the copy cascode xmnc1 has 13 mV across
       it and sits in triode. The rhigh drops meant as 0.2 V are 0.16 to
       0.32 V over the corners, so every bias current is about 7 % low at
       ss, and the iref pin needs 0.48 to 0.77 V.
     - serious
     - rppd drops (1.5 and 6.5 kohm), a strongly inverted input mirror,
       wide NMOS and short PMOS cascodes and 8u band switches. Every bias
       device saturates at the three corners and the five crossings, ibc
       spreads 1.6 % over the corners and the iref pin sits at 0.53 to
       0.61 V. The margin is 22 mV at ss and ff against the own row's 50,
       which needs a change of topology (note on the bias cascodes).
     - headroom_bias (pending), startup at every corner
   * - M3. The cmfb bench breaks the loop between nodes of comparable
       impedance, so voltage injection alone overstates the loop gain, and
       it read only the first crossover.
     - moderate
     - Tian's two-injection loop gain in the cmfb bench, every unity
       crossing read. The margin is 80 to 87 degrees with one crossing at
       every corner, and the common-mode step settles as that margin
       predicts at tt and ff (note on the CMFB loop gain).
     - cmfb_stability, cmfb_step
   * - M4. Decks and tests name the kit by an absolute path.
     - minor
     - The kit's standard cells come in through the sign-off's [spice]
       include, the tests and benches/crossed.tcl read PDK_ROOT, and the
       block testbench of the comparator uses the kit's search path.
     - tcltest decoder cases; every bench
   * - M5. Simulator accuracy was not stated. With the 10 ps largest step
       the phase difference of codes 0 and 43 moves 0.02 degree against
       5 ps, and reltol=1e-4 moves it 0.05 at 2.2 times the CPU time.
     - minor
     - No change to the step. KLU first replaced the Sparse solver for
       every bench, which gave the same figures about 19 % faster (sweep_1g2
       at tt, 1.7696 degrees with KLU against 1.770 without). Once the
       benches started with every LO phase high, KLU lost the operating point
       with mismatch at ss, so the model's core, whose rows run mismatch
       samples, uses Sparse at about a quarter more time an iteration. The
       array's own configuration now uses KLU too, which halves its time
       (note on the operating point of the benches).
     - every bench
   * - M6. A sweep in another band and quadrant gave a largest step of 1.82
       to 1.91 degrees over the corners, a non-monotonic code at one corner
       (the code-change residue) and steps of 0.66 to 0.8 degrees at the top
       of the quadrant.
     - serious
     - Not mended here. The datasheet states it as a limitation, and the
       law is the next piece of work.
     - none yet
   * - M7. The whole CI took 180 CPU minutes, against 150.
     - serious
     - KLU, the two out-of-reach code-step rows moved to `make step-hold`
       (note on the residue of a large code step), the sign-off on half of
       the cores, and the duty row with mismatch moved to `make
       duty-mismatch`. With the model the CI run of commit c09ad3e still took
       187 CPU minutes. The benches then started with every LO phase high,
       which let the first holds shrink, the common-mode step moved to the
       core without the decoder and the array's configuration to KLU. The CI
       run of commit 64e80b3 took 168.8 CPU minutes, within the 180 that CI
       must never pass and still over 150, with the model's 25 runs and the
       sweeps as the largest shares (note on CPU time).
     - the CPU-time note; ci_time (pending)

Review of a duty-correction loop
--------------------------------

Finding M1 leaves a duty spread that sizing cannot close, and the same spread
costs HD3 reduction in the model. We planned a loop inside the comparator that
low-passes the output, compares it with its complement in a long PMOS pair of
1 to 2 mV offset, and steers about 15 uA of differential current into the
first-stage outputs, with a filter of 10 to 20 ns. A fresh reviewer, given the
specification, the architecture and this plan, worked it through by hand. No
simulation was run for the review, and the loop is not built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1. The pair's current goes into a node of about 1 kohm, so the loop
       is proportional with a DC gain of 0.35 to 0.6. Sample 4 at code 43
       (45.61 %) would land at 46.8 to 47.3 %, and a 3-sigma sample near
       45 %.
     - serious
     - An integrating loop with a DC gain of 40 or more (an amplifier into
       a MIM integrator and a V-to-I stage, or a charge pump switched by
       out).
     - the comparator-and-buffer replay with 8 seeds, then duty_core_2g0
       with 6 samples (to be run)
   * - D2. With its gates at vdd/2 (0.54 V at ss) a PMOS sensing pair needs
       its source above vdd at ss and -40 C, and an NMOS pair is no better.
     - serious
     - Fold the pair through mirrors or inject at the first-stage NMOS gate
       through its 40 kohm, and level-shift the sensed levels to about
       0.45 vdd.
     - a DC operating point at ss, ff and fast devices at 1.08 V with the
       Vds - Vdsat of the new devices (to be run)
   * - D3. A 10 to 20 ns filter settles in 21 to 54 ns more per hold, and an
       integrating loop in 70 to 180 ns, which adds 120 to 260 CPU minutes
       to duty_2g0, duty_core_2g0 and the model runs.
     - serious
     - A dominant time constant of about 3 ns and a crossover of 15 to
       20 MHz, so the loop settles within the present 32 ns holds.
     - settling in the replay before any whole-core run (to be run)
   * - D4. A pair drain on out1 adds about 18 % to its capacitance and takes
       about 10 % of the first-stage current, while sweep_2g0 at tt keeps
       0.04 degree of margin.
     - moderate
     - Inject at the first-stage NMOS gate and leave out1 alone.
     - sweep_2g0 at tt and sweep_1g2 at every corner (to be run)
   * - D5. The block has no complement of out. Sensing cmp leaves the
       buffer's 0.72 % rms outside the loop, and a new inverter adds its own
       skew.
     - moderate
     - Sense out alone against a vdd divider of the same rhigh, behind the
       filter resistor.
     - the buffer's share in the replay (to be run)
   * - D6. The loop closes through the duty average of a switching wave, so
       .ac cannot show its stability.
     - moderate
     - A transient step bench on the core (a forced current step on the
       first stage, overshoot and settling at three corners) with its own
       row, within the CPU budget.
     - a duty_loop_step bench (to be built with the loop)

A first cut was then built to this plan and run (note on the first cut of the
duty-correction loop). It integrates (D1), injects at the first-stage NMOS
gates with a 0.5 uA tail (D2, D4), senses out against a divider of the same
rhigh (D5) and has its step bench (D6). It missed D3: the crossover is about
6 MHz at ss and the loop is still settling at the end of the holds. It also
showed a fault that the review did not name. A gate current moves the two
crossings of the comparator by unequal amounts wherever the slopes of the
summing wave differ, so the correction shifts the phase by a code-dependent
amount, and step_2g0 (2.145 degrees) and model_agreement (2.50 degrees)
missed. The loop is not in the design, and a second cut needs a new review.
