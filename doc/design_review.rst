.. ==============================================================================
.. design_review.rst : review findings of the Lysca plan and how they are covered
.. ==============================================================================

=============
Design review
=============

1. Findings on the plan
=======================

The plan was read before any design work by readers who had no part in it. They
worked cases by hand, and nothing was simulated at that time. Every finding below
was fixed in the plan before the circuits were written. The table gives the
failing case, its severity, the fix and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At VIN = +0.2 V the CLS plates float during the ramp, the slope nearly
       doubles and the plates reach 2.2 V and -0.4 V; the residue lands near
       +0.07 V instead of +0.30 V.
     - critical
     - The plates are held at VCM while PRESET or RAMP is high (COARSE), open
       before CLSA closes and float again after 15.5.
     - stage bench, cls_excursion_mv; rows function_tt, residue_error
   * - R2
     - The ladder current through the DAC reference feed lowers Vref by 0.25%
       and gives 4.7 mV of residue error that the fit cannot remove.
     - critical
     - The ladder has its own pins LREFP and LREFN, each fed through its own
       20 ohm.
     - stage bench, reference_error_mv
   * - R3
     - With the op-amp off its outputs drift, and after power-up the CMFB
       capacitors hold arbitrary charge, so the first levels clip.
     - major
     - The op-amp is off at its cascode nodes, its outputs are held at VCM and
       the CMFB capacitors recharged while FINE is low.
     - startup bench, row opamp_startup; stage bench first levels
   * - R4
     - PHI2, FINE and LATCH fell on the residue sampling edge, so the C2 switch
       charge could land in the sample.
     - major
     - PHI2E falls at tick 15 as the next stage's sampling phase; PHI2, FINE
       and CLSA fall at 15.5 from falling-edge flops.
     - stage bench, release_delay_ns; sequencer bench, phi2_release_ns
   * - R5
     - A strobe that leads the sampling instant kicks 1 to 2.5 mV into the
       tracking plates, stepping with D.
     - major
     - The strobe is LATCH gated by the delayed complement of PHI1E in
       lysca_drivers, and the model decides on the input at the strobe lag
       after the sampling instant.
     - stage bench, strobe_lag_ns; sequencer bench; sndr bench (model),
       local sign-off run of commit 0ce364a
   * - R6
     - With sigma of 10 mV and 10 mV systematic the worst-of-six statistic fails
       on 69% of seed sets.
     - major
     - sigma at most 6.5 mV a comparator and systematic at most 8 mV.
     - subadc bench, row comparator_threshold, error of each comparator
   * - R7
     - An op-amp of 600 MHz into 0.45 pF gives 3.4 time constants of settling.
     - major
     - f_u at least 650 MHz into 0.55 pF, turn-on ahead of CLSA, 10.9 ns of
       settling.
     - loop bench, rows loop_margin and cmfb_margin, f_u and tau
   * - R8
     - A fixed eight jobs on two cores time out the long runs.
     - major
     - signoff uses the cores it finds, long benches get 60 minutes, faults are
       aimed at short rows.
     - .ci/run prints the wall and CPU minutes of each sign-off run
   * - R9
     - The power split left out the sequencer and the preset charge.
     - minor
     - The power row runs the whole circuit with the synthesised sequencer as
       kit cells and counts every supply and reference.
     - power bench, row power

2. Findings of the second reading
=================================

A second reading of the plan raised three cases, again without simulation. All
three hold for the plan as it was. The table gives each case and where it
stands.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Nine levels spread evenly over +-0.49 V put the fitted gain on the two
       end levels, where nearly all C1 plates take the same reference. A C2
       that is 2% too large (true gain 3.941) is then reported as -0.04%.
     - major
     - The gain bench takes -250, 0 and +250 mV, each with -30 and +30 mV
       added, so the ideal residue does not follow D and the fit sees the
       ratio of C1 to C2.
     - gain bench, row gain_error; unit test of the fit with a 2% C2 error
   * - S2
     - Only the model sees a fast input, and it has no term for the sampling
       switches. A 53 ohm change of switch resistance over the swing at
       ss_cold gives 0.56 mV rms of third harmonic and about 55 dB of SNDR,
       while the model would report 61 dB.
     - major
     - The sampler bench measures the tracking delay at three input levels at
       every corner, and the model samples each side one delay, taken at its
       own level, before the sampling instant.
     - sndr bench (model) at every corner, local sign-off run of commit
       0ce364a; the row sndr is still open (signoff/pending)
   * - S3
     - The residue and ripple rows must hold on the extracted core, but no
       configuration draws the core, so 5 fF between VX and one C1 plate
       (2.4% on that unit, about 12 mV of residue step) would go unseen.
     - major
     - lysca_mdac is drawn and checked in signoff/mdac.toml, and the stage and
       ripple benches load the six extracted leaves. The whole extracted core
       is not yet in them, because it read 2.03 mV at ff_hot against 2 mV
       (design note 7.14).
     - DRC and LVS of lysca_mdac; open item on the drawn core
       (signoff/pending)

3. Findings on the first transistor-level cut
=============================================

The first cut was run again at tt and ss_cold, its netlists were read, and the
stage was run at 19 levels off the staircase. The table gives each failing
case and the change or run that answers it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the ZCD inputs swapped the ramps never run, yet the stage bench
       read 2.07 mV at a fitted gain of 0.37, because a free gain absorbs a
       flat output.
     - critical
     - The error of each level is divided by the fitted gain where that gain
       is below one, and a gain at or below zero leaves the plain difference
       from the exact stage.
     - unit tests of the fit (flat output, gain of 0.37, gain above one);
       stage bench at every corner
   * - D2
     - At ss_cold the coarse error ran from 179 to 265 mV and the fine phase
       left 2 to 5% of it, for 4.03 mV of residue error and a fitted gain
       of 3.927.
     - critical
     - ZCD delay at most 0.5 ns, ramps in saturation over the swing, fine
       phase with tau at most 2.0 ns and 40 dB of loop gain at every corner.
     - stage and ripple benches at every corner; zcd, ramp and loop benches
   * - D3
     - The staircase stopped at +-0.49 V, and the level held out at -0.5 V
       was the worst of the run.
     - major
     - The 33 levels run from -0.5 V to +0.5 V, none within 2 mV of a
       threshold (30 mV apart inside, the ends at full scale).
     - stage bench
   * - D4
     - The whole CI took 294 CPU minutes, about 150 minutes on two cores.
     - critical
     - Planted faults aimed at short benches, gain and ripple at the MDAC
       level with decisions from the deck, six gain levels, kit-cell fingers
       merged in the drivers, shorter threshold windows in the sub-ADC bench.
     - .ci/run prints the CPU minutes of each configuration
   * - D5
     - Two compensation capacitors in the op-amp were tuned at tt, and the
       first fine phases ended 14.2 and 12.9 mV off VCM at the slow corners.
     - major
     - Common-mode loop and bias without corner-tuned cancellation, settled
       within 0.3 us of AVDD.
     - startup bench at every corner, row opamp_startup
   * - D6
     - The systematic gain error at tt was -0.36%, and -1.8% at ss_cold.
     - minor
     - Systematic gain within 0.1% at every corner.
     - stage bench at every corner, row gain_corners; gain bench
   * - D7
     - The stage, gain and ripple decks were three copies of one deck.
     - minor
     - The decks share bench/include/supplies.sp for their sources and
       bench/include/residue_run.sp for the run and the residue table.
     - reading the decks

4. Findings on the changed plan
===============================

The changes above were read once more against the specification and the whole
plan, with arithmetic and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Stage and ripple on the extracted core, the gain samples, start-up and
       four short faults came to about 233 CPU minutes at the first cut's
       rate.
     - critical
     - Gain and ripple run at the MDAC level with decisions from the deck, the
       gain bench uses six levels that keep the residue uncorrelated with D,
       and the extracted slowdown is measured on the first drawn leaf. The
       ripple record keeps its 32 conversions.
     - .ci/run's printed CPU minutes
   * - C2
     - With 77 mV of coarse spread, tau of 2.0 ns and 40 dB of loop gain
       still left 1.1 mV against 0.6 mV of budget.
     - major
     - The coarse error spreads by at most 30 mV over the full scale at every
       corner.
     - stage bench (coarse_error_min_mv, coarse_error_max_mv) at every
       corner; loop bench
   * - C3
     - The fit absorbs a linear gain error and the mismatch row runs at tt, so
       -1.8% at ss_cold passed every gated row.
     - major
     - The row gain_corners holds the stage's fitted gain within 0.5% of 4 at
       every corner, and the error is divided by the gain only below one.
     - stage bench at every corner; unit tests of the fit
   * - C4
     - 0.6 fF between VX and OUT adds 0.14% to C2 and carries 0.44 mV of the
       previous residue into the next.
     - major
     - At most 0.2 fF per side, read from the extracted core.
     - coupling benches of signoff/mdac.toml on the extracted sampler and on
       the extracted lysca_mdac (0 fF on both)
   * - C5
     - Slow transistors with low capacitors ramp at 0.35 V/ns, so 0.5 ns of
       ZCD delay overshoots by 0.35 V.
     - minor
     - ZCD delay at most 0.43 ns with slow transistors, and every block bench
       meets its limits at the crossed corners.
     - zcd bench at every corner; crossed-corner runs (make crossed)

5. Changes after the drawn core
===============================

One size of the plan changed once the core was drawn and extracted: the
op-amp carries twice its units (0.92 mA while FINE is high). The structure,
the timing and the blocks are unchanged. The change was not read by readers
outside the design; the runs below are its only check, and the failing cases
are those that the runs showed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the six leaves extracted, the fine phase's tau was 4.2 ns at tt
       against 2.0 ns (loop bench on commit 9841d8f), and about 9% of the
       overshoot was left at PHI2E.
     - major
     - Op-amp at twice its units (design note 3.11).
     - loop bench at every corner (tau_ns)
   * - E2
     - At ff_hot each op-amp output moved 0.28 V to remove the overshoot,
       past the 0.625 V where the telescopic stack keeps its gain, and the
       ripple read 2.67 mV (ripple run of commit 59a8cca).
     - major
     - Open. Eight CLS units a side moved it inside the swing but left the
       ramp of a full-scale input no time at ss_hot (design note 1.9).
     - ripple and stage benches at every corner
   * - E3
     - The wider op-amp's drawn CMC node holds a charge that leaves the first
       fine phases 74 mV off VCM at tt (clean-CI run of commit b9e01eb).
     - major
     - Open (design note 3.12).
     - start-up bench at every corner

6. Findings on the drawn stage
==============================

The drawn stage was run again whole, at levels off the staircase and with the
whole extracted core, and its open rows were worked by arithmetic by a reader
who had no part in the design. The table gives each finding and the run that
covers it. Finding F3 is taken by the model work and F4 stays open in part.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The coarse output overshot by 253 to 332 mV at the hot corners and the
       fine phase left 5.8 to 8.4% of it, with a loop gain of 16 dB at the
       ends of the op-amp's excursion at ff_hot, so the supply reached the
       residue (ripple 2.78 mV at ff_hot).
     - critical
     - STOP buffered at each ramp source with a gate sized for each dump, the
       ZCD enabled by RAMP (design notes 6.12 and 6.15), an op-amp that holds
       its gain over the excursion (design note 3.13) and the longer fine
       phase of F5. On the whole extracted core the coarse error is 100 to
       232 mV and the ripple 0.31 to 0.48 mV (stage and ripple benches,
       commit of design note 6.16). The loop gain at the ends of the
       excursion is 27.8 to 38.9 dB (loop bench), short of the 38 dB of the
       plan at the hot corners.
     - zcd, loop, stage and ripple benches at every corner, whole core
   * - F2
     - At ss_cold the sampler's tracking delay bows by -377 ps, which alone
       caps the SNDR of a full-scale near-Nyquist tone near 44.7 dB.
     - critical
     - Input switches of 14 NMOS and 7 PMOS fingers, a top-plate switch of
       10 and 16, and the comparators behind a delay matched to the
       sampler's (design note 1.10). Extracted, the bow is -30.5 to 31.9 ps
       and the skew 0.05 to 0.28 ns (sampler bench, rows
       sampler_tracking_bow and sampler_skew), and the SNDR reads 59.1 to
       60.1 dB at the four corners (sndr bench, signoff sim runs of commit
       03865e1).
     - sampler bench, sndr at every corner
   * - F3
     - The model reads td at STOP and A at zero output, so its overshoot is
       about 100 mV low and its loop gain too high.
     - major
     - Taken by the model work, not yet done.
     - model bench at every corner
   * - F4
     - The op-amp's bias generators were not scaled with it, so its common
       mode is 898 mV off at ss_cold after power-up.
     - major
     - The VBN and VCASN generators at twice their devices, VBCM's capacitor
       to AVSS and the capacitor tuned at tt removed (design note 3.15):
       every bias settles within 0.14 us of AVDD and the error falls to 28.8,
       30.4, 40.3 and 19.9 mV at tt, ss_cold, ss_hot and ff_hot (start-up
       bench, commit f37c2ad's tree). A standing error of the common-mode
       loop stays open against the 10 mV of opamp_startup (design note 3.16,
       signoff/pending).
     - startup bench at every corner (cm_error_mv and each bias node's
       settle time)
   * - F5
     - One tick of the schedule was idle while the fine phase had 10.9 ns.
     - major
     - PHI1 falls at 6.5, PHI2, PHI2E and PRESET rise at 7, RAMP runs 8 to
       10, FINE rises at 10 and CLSA at 10.5. The window is 13.98 to 14.03 ns
       and PHI1 to PHI2 leave 1.46 to 1.52 ns (sequencer bench at every
       corner, commit of design note 6.16).
     - sequencer, logic and flow benches; stage at every corner; power
   * - F6
     - The residue drifts after the warm-up and remembers the previous
       decision by up to 1.8 mV at ss_cold, which the staircase hides.
     - major
     - The OUTP ramp source's cascode gate biased at 20 uA through 14 kohm
       (design note 6.17) and the wider sampler switches of F2 (design note
       1.11). The memory deck reads 0.007, 0.294, 0.214 and 0.087 mV at tt,
       ss_cold, ss_hot and ff_hot (signoff sim runs of commit a20b68c), and
       the drift of the ripple record 0.07 to 0.13 mV on the ramp change
       alone. The op-amp's floating pair drains still carry part of the
       memory (design note 1.11).
     - memory bench (row memory_mv) and ripple bench (row drift_mv) at every
       corner

7. Findings on the changed plan after the drawn stage
=====================================================

The plan's changes for F1 to F6 were read by one reader who had no part in
them, by arithmetic alone. The table gives each finding and where it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - An overshoot of 220 mV could not be reached with 0.42 to 0.43 ns from
       the crossing to STOP on the whole core.
     - critical
     - Overshoot at most 0.30 V, with STOP buffered at each ramp source. The
       zcd bench with the core's STOP wiring reads a worst overshoot of 279.6
       to 299.8 mV and a spread of 4.6 to 25.4 mV. The steer comes 0.41 to
       0.50 ns after the crossing, so the 0.43 ns asked with slow transistors
       is missed by 0.05 to 0.07 ns (design note 6.12).
     - zcd bench at every corner, stage coarse error on the whole core
   * - G2
     - The op-amp's excursion and loop-gain budgets did not follow from the
       overshoot.
     - major
     - The stage bench prints the op-amp excursion (178 to 267 mV a side);
       the open-loop bench prints the chord gain over 0.72 V differential
       (59.0 dB or more) and the loop bench the loop gain at its ends.
     - opamp, loop and stage benches at every corner
   * - G3
     - The tau and spread limits that the residue budget needs had been
       dropped.
     - major
     - tau 1.89 to 2.98 ns against 3.05 ns (loop bench, extracted), and the
       coarse error spreads by 11 to 22 mV over the staircase at each corner.
     - loop and stage benches at every corner
   * - G4
     - The fine-phase work could close above the power that the later
       repairs need, and a short memory deck cannot show a drift.
     - major
     - The fine-phase work closes at 2.23 mW at tt (power bench). The drift
       and memory figures are taken by the memory work.
     - power bench at tt; CPU minutes printed by CI
   * - G5
     - A tracking delay of 0.65 ns with the 0.53 ns strobe lag broke the
       comparators' redundancy at ss_cold.
     - major
     - Taken by the sampling work, not yet done.
     - sampler and sequencer benches, sndr at ss_cold

8. Findings on the documents
============================

The README, the datasheet and the open items were read against runs of the
benches, some of them in edited copies. The table gives the finding and where
it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 29 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The noise deck read the capacitors' voltage, not VX's trapped charge;
       the datasheet gave a stale run and no power-up condition.
     - minor
     - The deck reads the island charge; tables from the final run; RST_N
       condition given.
     - noise bench
