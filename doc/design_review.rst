Design review
=============

The plan of skimpass was reviewed before any design work by reviewers who had
only the specification and the plan. They worked concrete cases through it and
reported only faults that they could show. The table keeps each failing case,
its severity, the fix and the bench or test that covers it. A second round read
the plan again and found the cases C1 and C2. C3 was found in the first
whole-circuit runs. The review of the first whole circuit read every netlist,
bench and measurement script and the waveforms of a sign-off run, and found
D1 to D9. The review of the signed-off release found E1 to E9, and the review
of the plan for drawing the remaining blocks and for the phase-stepped mode
found P1 to P7. P3, P6 and P7 bear on the drawn blocks and stand at the end of
the table. P1, P2, P4 and P5 belong to the phase-stepped mode, which is not
built yet. The review of the drawn IP found G1 to G6. G1 to G3 (the planted
faults and the time of CI) are repaired and stand last. G4 to G6 (the
decision threshold) and the findings T1 to T5 of the threshold plan are not
built yet.

Status says whether the covering bench exists and runs in CI now ("run"), or
whether the part it needs is not built yet ("not built", listed in
``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 22 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A controller clocked wholly at 400 MHz draws 1.3 to 2.4 mW (about 12 uW a
       flop), so the IP breaks the 2.0 mW row, and the power bench cannot see
       it because the controller runs in d_cosim.
     - serious
     - Only the tick counter, phases and duty-cycle generator run at 400 MHz.
       The sequencer and the 64-bit memory run on a clock that the kit's
       clock-gating cell (``sg13g2_lgcp_1``, instantiated in the RTL) enables
       once a point. ``power.total_mw`` adds the synthesized controller's power.
     - ``power`` bench, which adds the routed controller's share (OpenSTA
       with the activity of a simulated capture) to the analog one; the power
       before and after gating is recorded in the design failures
     - run
   * - R2
     - With vddh up and vdd absent the level shifters may all settle high and
       join vin to the buffer.
     - serious
     - ``lshv`` holds its output low whenever vdd is absent, whichever rail
       comes first. A vddh-supplied detector of vdd forces the latch and the
       output low. The bench switches vdd off in 100 ns. A 10 ns fall leaves a
       gate high for about 5 ns at ss_cold, so the README states the slowest
       allowed vdd fall as an operating condition.
     - ``startup`` bench (vddh ramped in 1 us and 1 ms with vdd at 0, then vdd
       switched off) at every corner
     - run
   * - R3
     - A capture that starts right after another one sees a reference still
       tens of codes away, so every point above reads 1.
     - serious
     - pwm is parked low while idle, and the first pass of every capture (and
       any jump of more than one code) waits eight one-code waits.
     - ``logic`` bench cases "back to back" and "start code 128"; ``model``
       bench at every corner repeats a slow-ramp capture after a full capture
       (project row ``model_repeat``)
     - run
   * - R4
     - An ideal sample taken midway between smp and latch is wrong by up to
       1.5 LSB on the proof sine, so a correct circuit can fail the proof.
     - serious
     - The proof measures the aperture delay and trip offset from a rising and
       a falling vernier ramp at the sine's peak slope in the same run, and
       compares with vin at that delay. The track time constant is limited to
       1 ns at ss_cold.
     - ``proof`` bench at every corner (``aperture_ns``, ``trip_offset_mv``)
     - run
   * - R5
     - lv reset switches at the mid-rail common modes have too little overdrive
       at ss_cold.
     - serious
     - rst2 and rst3 have their own level shifters and drive sg13_hv NMOS
       reset switches.
     - ``overdrive`` operating-point run at ss_cold, which prints vgs - vth of
       every switch in its on state; offset bench with mismatch
     - run
   * - R6
     - The model has no term for the reference's own level error, so the model
       trip row fails by 0.3 to 0.4 LSB.
     - serious
     - The model's reference carries a per-code error with parameters from a
       transistor run of the reference at codes 0, 8, 16, 128, 240 and 255.
     - ``model`` bench, which runs the reference at the six codes, prints each
       code's terms and the fit residuals, and compares the model's trip with
       the transistors' (``model_trip``)
     - run
   * - R7
     - dout registered one tick after the latch edge could be wrong at the slow
       corner.
     - minor
     - dout is taken by the sequencer at tick 3, which the SR latch allows
       (it holds dout from one latch edge to the next).
     - ``decision`` bench at ss_cold, proof at ss_cold
     - run
   * - R8
     - A start code below 255 reported points above it as 255.
     - minor
     - Such points report the start code with an at-or-above flag, and points
       that never change are reported below the stop code.
     - ``logic`` bench case "start code 128"
     - run
   * - R9
     - The noise budget took kT/C at 27 C with alpha 1 and counted each sample
       once.
     - minor
     - The noise bench works at each corner's temperature, takes alpha from the
       netlist and counts the shares stored on oos.
     - ``noise`` bench, which prints each term
     - run
   * - R10
     - The decision gain was overstated (1 mV gives about 40 mV at the latch).
     - minor
     - The core targets 1.5 ns.
     - ``decision`` bench
     - run
   * - R11
     - A 5 pF decoupling capacitor does not fit the buffer's power share.
     - minor
     - 1 to 2 pF.
     - ``stability`` bench; the proof's whole-circuit runs, which print the
       vref error at the smp and latch edges after each point's kicks
       (``kick_mv``); power bench
     - run
   * - R12
     - A long controller reset drags the preset filter towards vrefh, so the
       proof fails with no circuit fault.
     - minor
     - The proof holds reset for one tick, the controller loads the start code
       on the accepted start edge, and the wait is 0.
     - ``proof`` bench, which prints the drift of vref over the pass
       (``vref_drift_mv``)
     - run
   * - R13
     - A 2 us proof run takes 5 to 7 CPU minutes.
     - minor
     - The proof runs its ramps and codes as parallel runs of about 1 us that
       save only the nodes they measure.
     - CPU time of each proof run, printed in the CI log
     - run
   * - R14
     - The pass boundary was not defined, so the last point's bit could be lost.
     - minor
     - The bit registered at tick 2 of point p+1 belongs to point p, and a pass
       ends one point after its last sample.
     - ``proof`` bench (runs one point past the pass); ``logic`` bench "full
       capture", whose last point sits one code above its first
     - run
   * - R15
     - The kick budget was on the wrong node (vin gives up to 100 fC).
     - minor
     - The buffer is sized for about 20 fC, and the datasheet states the source
       condition for vin.
     - ``proof`` bench, whose sine runs give every point a real previous point
       through the 1 kOhm source and print ``kick_mv``
     - run
   * - R16
     - refinv had no vss port, the pwm polarity was not fixed, the memory was
       not cleared at a start, and not every release injection is stored.
     - minor
     - refinv has a vss port, pwm is active low, a start clears the memory,
       and the offset budget carries the rst3 and smp injections.
     - ``proof`` bench (polarity and ports); ``logic`` bench cases "memory
       pattern" and "memory cleared"
     - run
   * - C1
     - A start sampled once a point (every 20 clocks) can be lost, and a held
       start begins the capture 0 to 19 ticks late, which moves every sample by
       up to 47.5 ns (about 40 LSB at the sine's peak slope). An event valid for
       20 clocks is counted 20 times by a 400 MHz receiver.
     - serious
     - The start edge is taken on the 400 MHz clock and restarts the tick
       counter, so the first sampling instant lies a fixed 35 ns (14 ticks)
       plus the long wait after the accepted start edge. ``event_valid`` is one
       400 MHz cycle long.
     - ``ctrl_cases`` bench (row ``ctrl_start_case``): a one-cycle start at
       each of the 20 tick phases, a held start and a start with the long
       wait, each checked for its first sampling edge, and every event
       checked to last one clock
     - run
   * - C2
     - The proof can calibrate out a bit stored for the wrong point, because
       the ramps pass through the same path and the delay taken from them would
       absorb the slip.
     - serious
     - The ramps are vernier ramps, one a point, so a slip of one point moves
       the measured delay by one vernier step only and the sine bits then
       disagree. The measured delay must also lie within 3 to 9 ns of the smp
       edge of the same point, which the project's own row ``proof_aperture``
       holds.
     - ``proof`` bench (``proof_aperture`` row); ``test_proofcheck`` shows a
       one-point slip failing the comparison
     - run
   * - C3
     - The ph2 kick at tick 16 is not recovered by the latch edge at tick 19.
       The proof's sine runs show vref 2.1 to 4.0 mV away from its quiet value
       (tick 13) at the latch edge, against 0.1 to 0.4 mV at the smp edge.
       The P plate follows vref live in ph2, so about half of this, which
       depends on the previous point's input, moves the trip point.
     - minor (0.3 to 0.65 LSB, inside the proof's margin)
     - The buffer's 2 pF output capacitor and filtered bias lower the kick
       left at the latch edge to 1.8 to 2.7 mV on the drawn core. The rest is
       measured as part of the trip, since every core bench drives vref from
       the real reference (D1). The offset mean (+1.35 to +2.00 mV) and the
       proof's trip offset (+1.4 to +2.1 mV) now agree.
     - ``proof`` bench (``vref_error_latch_mv``, ``kick_mv``); ``offset`` and
       ``decision`` benches through the real reference
     - run
   * - D1
     - The core benches fed vref from a DC source through 200 Ohm and 1.5 pF,
       which recovers from a kick in 0.3 ns. In the proof, vref at the latch
       edge sat 0.6 to 1.3 mV above its tick-13 value, so the real trip moved
       by about half of that, which the offset, decision and noise benches
       never saw (proof trip offset +1.4 mV against an offset mean of
       +0.24 mV at ss_cold).
     - serious
     - Every core bench drives vref from the IP's own bias and reference
       (refinv, reffilt and refbuf) with the filter preset at the code's
       level and a steady duty-cycle stream through a kit buffer. The trip is
       taken in vin - vref at the quiet tick 13, so the kick at the latch
       edge is part of it and the buffer's own offset is not.
     - ``offset``, ``decision``, ``noise`` and ``overdrive`` benches at every
       corner (the trip of each code is printed)
     - run
   * - D2
     - The decision row's full-scale steps were 0.2 V to 1.0 V about 0.6 V,
       so the largest kick (a decision at code 255 after vin at 0.2 V, or at
       code 0 after 1.0 V) was never run.
     - serious
     - The decision bench runs at codes 0, 128 and 255, each 1 mV step about
       that code's own trip following a point at the opposite rail, through
       the real reference. The row's figure is the worst of the three.
     - ``decision`` bench (``trip_0_mv``, ``trip_128_mv``, ``trip_255_mv``)
       at every corner, in both configurations (worst 0.72 ns at ss_cold on
       the extracted core)
     - run
   * - D3
     - ``vref_error_mv`` was a mean over each point and included the kicks
       (1.7 mV at ss_cold, while vref at tick 13 lay within 0.4 mV).
     - minor
     - The proof reports vref against the code level at the smp edge and at
       the latch edge (``vref_error_smp_mv``, ``vref_error_latch_mv``).
     - ``proof`` bench at every corner
     - run
   * - D4
     - The ripple and step benches biased the buffer from a bench diode, not
       from the bias cell.
     - minor
     - Both benches bias refbuf from the ``bias`` cell and the 10 uA bench
       current, as the whole circuit does.
     - ``ripple`` and ``step`` benches at every corner
     - run
   * - D5
     - ``make plots`` imports matplotlib, which nothing installed or listed.
     - minor
     - CI installs matplotlib with pytest, and the README lists it.
     - ``test_plots`` in CI, which draws the step plot
     - run
   * - D6
     - About 20 fF more on each top plate would take alpha from 0.85 to 0.75
       and the ff_hot noise estimate from 0.397 to about 0.43 mV.
     - minor
     - The four units of each side are strapped on TopMetal2 over the array,
       and the reset switches sit between the array and the first
       preamplifier. Each top plate carries about 15 fF of wiring.
     - ``noise`` bench on the extracted core, which prints alpha (0.826,
       0.830 and 0.821 at tt, ss_cold and ff_hot)
     - run
   * - D7
     - The first-cut controller drew 1.86 mW routed at 400 MHz (33
       flip-flops on the fast clock and their tree), so the IP would draw
       2.5 mW.
     - serious
     - Only the prescaler of the tick count, the phase registers, the start
       edge and the pwm flop stay on the 400 MHz clock (10 registers).
       Everything else runs on gated clocks, and the clock tree uses small
       buffers. The controller is budgeted at 0.9 mW and draws 0.879 mW
       routed (1.474 mW for the first cut by the same method).
     - ``power`` bench with the routed controller's share; the steps are
       recorded in the design failures
     - run
   * - D8
     - A gated clock declared as a generated clock left the gated registers
       0.9 ns behind the main clock, and the slow corner missed setup and
       hold.
     - minor
     - One clock is declared on clk and propagated through every clock
       gate, with no generated clock, so CTS balances the gated trees with
       the main one. The multicycle exceptions (4 clocks between sequencer
       edges, 3 from the start settings to the sequencer, 4 for dout) follow
       from guarantees stated in the RTL and the SDC.
     - ``flow`` bench (setup and hold slack at the slow and fast corners with
       a 5 % derate); ``tests/ctrl_step_tb.sv`` checks that sequencer edges
       are never closer than the multicycle exceptions assume
     - run
   * - D9
     - The proof's ramps resolve the trip only to +-0.7 mV, too coarse for
       the 0.94 mV trip-agreement row.
     - minor
     - The trip search of the core benches resolves the trip to 0.0625 mV
       through the real reference, and the model bench uses it at code 128.
     - ``model`` bench (``model_trip``)
     - run
   * - E1
     - ``model_trip`` compared the model with the run that calibrated it.
       OFFSET_V came from the code-128 search and the model's trip was read
       at code 128 again, so the comparator term cancelled and a model with
       no offset at all still passed (0.22, 0.16 and 0.26 LSB).
     - serious
     - OFFSET_V and the delay still come from the code-128 search with the
       rising half of its decision pattern. The row now compares the model's
       trip with two further transistor searches at codes 64 and 192, which
       neither that search nor the level fit uses, and its figure is the
       worse of the two. A planted model fault must fail it (G1).
     - ``model`` bench (``trip_error_64_lsb``, ``trip_error_192_lsb``); the
       planted fault ``model_offset_sign``
     - run
   * - E2
     - The decision bench set its 1 mV points from vref held at tick 13 of
       the same point, which still carried the residual of the full-scale
       point before it, so the overdrive at the sampling edges was -1.49 and
       +1.66 mV at ss_cold, always in the helpful direction.
     - serious
     - The hold of vref stops after the search, so every pattern point is an
       absolute level from the quiet vref of the last search point. A probe
       point after the full-scale point measures the residual that vref
       carries at its smp and latch edges, and the counted 1 mV point repeats
       the same history, aimed by that residual. Every decision prints its
       effective overdrive against the mean of vref at the smp and latch
       edges and the trip found the same way, and a counted point outside
       1.0 +- 0.1 mV fails the bench.
     - ``decision`` bench in ``signoff/core.toml`` and
       ``signoff/skimpass.toml``; ``tests/test_decision_bench.py``
     - run
   * - E3
     - The storage nodes coupled unequally to the bias lines (a2p 2.51 fF to
       vcm2 against 0.17 fF on a2n, and alike for vbn and vcm3), so about
       1.2 % of a disturbance on those lines reached the next input as a
       difference.
     - minor
     - Each storage pair runs between two grounded metal3 shields tied to the
       vss rail, both nodes of a pair span the same length, and vbn, vcm2 and
       vcm3 moved off the pair. The worst difference is 0.039 fF (2.342 fF
       before).
     - ``coupling`` bench and the project row ``storage_coupling`` (at most
       0.2 fF) in ``signoff/core.toml``
     - run
   * - E4
     - The latch's input pair and the second preamplifier's pair were drawn
       ABAB, with centroids one pitch apart.
     - minor
     - Both are drawn ABBA with dummies at both ends, as the first
       preamplifier's pair.
     - LVS of ``signoff/core.toml``; the ``offset`` rows on the extracted
       core
     - run
   * - E5
     - pwm was driven by a plain kit buffer, and the pulse-edge error EDGE was
       63 ps at ss_cold, 0.40 LSB of the 0.79 LSB INL there. The reference
       inverter's NMOS, with its source at vrefl and 0.88 V of gate drive,
       made most of it.
     - minor
     - ``pwmdrv``, a two-inverter driver inside the reference cell, whose
       rising and falling delays match within 3 ps on the schematic, and an
       inverter NMOS as wide as its PMOS. The whole pwm path leaves each pulse
       within 15 ps of its ideal width at every corner.
     - project row ``pwm_delay_match`` (at most 10 ps, 1.2, 0.5 and 1.9 ps on
       the extraction) in ``signoff/reference.toml``; ``edge_ps`` of the
       ``model`` bench (-8.4, +17.5 and -8.5 ps at tt, ss_cold and ff_hot)
     - run
   * - E6
     - The INL ramp sampled every 0.26 LSB, and an ideal quantiser with the
       model's noise read 0.3 to 0.55 LSB by that method.
     - minor
     - The INL ramp has 5248 samples 0.05 LSB apart, captured in 82 segments
       of 64 points between two codes above and below each segment, and the
       DNL is printed beside the INL. A full capture and its repeat keep the
       ``model_repeat`` check.
     - ``model`` bench (``inl_lsb``, ``dnl_lsb``);
       ``tests/test_modelcapture.py`` shows the floor: 0.00 LSB on an ideal
       quantiser, 0.19 LSB with 0.1 LSB of noise (0.28 on the old ramp)
     - run
   * - E7
     - ``.ci/run`` stopped with "externally-managed-environment" where
       ``python3`` is the system interpreter.
     - minor
     - ``.ci/run`` makes a virtual environment under ``build/``, installs
       pytest and matplotlib there and puts it first on ``PATH``, so every
       Python step and command bench runs from it.
     - ``.ci/run`` with ``PATH`` limited to the system directories
     - run
   * - E8
     - The crossings left out the model's level runs and the proof.
     - minor
     - ``make crossings`` runs the level runs (``levels`` bench: EDGE, bow,
       shift and the buffer terms), the proof's ramps and the pass at code
       129, the pwm driver and the reference level besides the earlier
       benches.
     - ``make crossings``, recorded in the crossings document
     - run
   * - E9
     - The controller's co-simulation logged 0 to 11 time reversals a run,
       20 to 80 ps back, and the proof checked only the smp edges.
     - minor
     - Every edge of ph1, ph2, smp, rst2, rst3 and latch at the controller's
       bridges is checked against the 400 MHz grid within 10 ps, and each
       run prints its count of edges, of edges off the grid and of time
       reversals.
     - project rows ``proof_edges`` and ``power_edges`` (0 edges off the
       grid); ``tests/test_edgegrid.py``
     - run
   * - P3
     - The rows planned for the drawn reference did not see the layout: a
       C-only extraction leaves the one-code settling unchanged, while each
       fF from pwm onto the buffer's input adds about 0.6 mV of ripple, and
       links between separately drawn cells would keep estimated loads.
     - serious
     - The reference is drawn as one cell (pwmdrv, refinv, reffilt and
       refbuf) with a schematic assembled from their leaf netlists, so pwm,
       the inverter output and the filter nodes are extracted beside their
       neighbours, and the filter nodes are shielded.
     - ``signoff/reference.toml``: the locked ``ripple`` row and the
       project's ``stability``, ``level_error`` and ``pwm_delay_match`` rows
       on the extracted reference and bias
     - run
   * - P6
     - Equal skew between the level shifters cannot come from equal routes
       and is not what the switches need.
     - minor
     - The rule is at least 1 ns of non-overlap of ph1 and ph2 at the switch
       gates, with the gates held below 0.3 V in between.
     - project row ``nonoverlap`` (at least 1.0 ns) in ``signoff/lshv.toml``,
       on five extracted level shifters with the core's switch gates and
       extracted wiring
     - run
   * - P7
     - The EXTBlock step did not add rhigh's nSD, so reffilt, refbuf and bias
       could not pass LVS.
     - minor
     - ``layout/extblock.py`` copies pSD onto nSD in every rhigh cell, as
       the kit's rhigh PCell draws it, besides adding EXTBlock over every
       resistor body.
     - LVS of ``signoff/reference.toml``
     - run
   * - G1
     - The planted model fault dropped the comparator's offset term, 0.53 to
       0.86 mV against the row's 0.94 mV, so it was caught at tt alone, by
       0.0024 LSB, and any small change to the model's other terms would
       leave it uncaught.
     - serious
     - The planted fault ``model_offset_sign`` applies the offset with the
       wrong sign, which moves the model's trip by twice the offset, 0.34 to
       0.55 LSB, at every corner.
     - faults check of ``signoff/skimpass.toml`` (``model_trip``)
     - run
   * - G2
     - The planted long R1 converged at ss_cold only on a third try, with a
       1 TOhm shunt on every node, and the clean reference also logged
       singular matrices at the joints between rhigh segments.
     - minor
     - Each joint between rhigh segments carries a label in the reference
       layout, and the filter preset gives square and every joint a
       ``.nodeset`` at the code level, so the long R1 converges on its first
       try at every corner. The shunt retry is removed.
     - faults check of ``signoff/skimpass.toml`` (``inl``)
     - run
   * - G3
     - CI took 58 to 99 minutes on 8 cores, against the 30 minutes aimed at.
       The offset searches took 98 CPU minutes, the two model faults 75, the
       model bench 32 and the decision pattern ran twice.
     - serious
     - The cell sign-offs run side by side with the flow, and the whole
       circuit's starts as soon as the flow is done. Each trip search
       takes six decisions after its settling point in place of seven (the
       offset search five), the offset search holds pwm at the level,
       the decision runs take a 0.5 ns step, the proof's ramps cover 2.25 to
       9.75 ns, and the model bench takes the static level error from the
       reference alone and the kicks from three points of the whole circuit.
     - the time of each configuration, printed by ``make test`` (42 minutes
       in all on commit e2d1dc2)
     - run
