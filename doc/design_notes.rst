.. ==============================================================================
.. design_notes.rst : design failures met and how they were fixed
.. ==============================================================================

============
Design notes
============

Each note gives the symptom, its cause and the fix. The notes are grouped by
block and kept in the order the failures were met. Figures at a single corner
come from `signoff sim signoff/lysca.toml BENCH --corner CORNER` runs of the
bench named while the circuit was changed. Notes 1.1 to 5.4 were met on the
first cut, whose figures over the corners come from the sign-off run of
commit 92a46b6. Later notes name their own runs.

1. Sampler and level-shifting capacitors
========================================

1.1 CLS plates wander in the ramp
   Symptom: with the plates held at VCM through regular CMOS switches, the
   plates moved 0.22 V from VCM during RAMP and the coarse residue was 0.18 V
   off. Cause: at 0.9 V a regular NMOS of 16 um conducts only about 340 ohm
   and a regular PMOS is nearly off, against 0.29 mA of displacement current.
   Fix: low-Vt switches of 40 um for every node that sits near VCM (plate
   hold, plate to op-amp, top plate, feedback and input switches).

1.2 Coarse crossing early by 0.1 V
   Symptom: the ZCD fired with OUT 0.1 V short of the ideal residue. Cause:
   the ramp current through C2 dropped 54 mV across a 360 ohm feedback switch,
   so VX led OUT. Fix: feedback switches of 24 um, about 150 ohm.

1.3 Reference switches lag the references in the ramp
   Symptom: reference switches of 4 um (PMOS, 2.9 kohm) and 2 um (NMOS,
   1.2 kohm) let every C1 plate sit up to 47 mV off its reference while VX
   moves. Cause: a regular PMOS at 1.15 V of overdrive is four times weaker
   than the NMOS. Fix: 40 um PMOS and 8 um NMOS, both near 300 ohm.

1.4 Level-shifting ratio below plan
   Symptom: the fine-phase loop gain came out at beta gamma = 0.068 against
   0.105. Cause: OUT carries about 1.6 pF besides the CLS units (next stage,
   wiring, C2 in series with VX, switch and ramp drains), so four units gave
   gamma = 0.34. Fix: six CLS units a side, gamma = 0.44.

1.5 Residue error of 4 mV at ss_cold (open)
   Symptom: the stage meets 1.24 mV at tt and 1.88 mV at ff_hot but 3.21 mV
   at ss_hot and 4.03 mV at ss_cold, where the fitted gain is 3.927. The error
   is mostly proportional to the residue (-1.4% at ss_cold). A fit with
   separate input and DAC gains gives 0.9868 and 0.9888. The same 3.75 to
   4.03 mV and a fitted gain of 3.92 to 3.94 came back with a ZCD twice as
   fast, with the op-amp at twice its current and with a two-stage op-amp,
   so neither block sets it alone. Cause, as far as traced: a six-level
   MDAC-level run at ss_cold that saved every sampler plate (a probe copy of
   the gain deck) balanced the charge on VX between the sampling instant and
   the residue instant. Over a pair of levels 0.24 V of residue apart the
   error moves by 3.4 to 4.5 mV, of which VX still off zero at PHI2E gives
   1.4 to 1.9 mV, the C2 feedback switches still carrying current (plate to
   OUT 0.3 to 0.7 mV) about 1 mV, and the reference plates most of the rest.
   The fine phase has therefore not settled at ss_cold, where the switches in
   its loop (CLS plate switch, feedback and reference switches) run at four
   to five times their tt resistance (note 7.6). Fix: open, listed in
   signoff/pending.

1.6 A broken stage passed the residue fit
   Symptom: with the ZCD inputs swapped the ramps never run and OUT stays
   near -1.1 V, yet the stage bench reported 2.07 mV of residue error.
   Cause: the fit of one gain and one offset took a gain of 0.37 and absorbed
   the flat output. Fix: the error of each level is divided by the fitted
   gain where that gain is below one, so the same stage now reads above
   5 mV and a flat output reads the whole sawtooth (unit tests in
   tests/test_stage.py).

1.7 Input read inside the top-plate switch's kick
   Symptom: on the gain deck at ss_cold the fit left 2.77 mV, against 0.52 mV
   when the same residues were fitted to the source levels. Cause: the input
   was read at the fall of PHI1E, where the opening top-plate switch kicks
   the input pins by 0.7 to 0.9 mV. Fix: the input is read 1 ns before that
   edge (measure/stage.py, with a unit test); in the stage bench the change
   moved the error by at most 0.3 mV.

1.8 Next stage's bottom plate followed OUT at the slow corners
   Symptom: at ss_cold and ss_hot OUTP kept falling after STOP, by about
   25 mV/ns at ss_hot, and on through the fine phase, and the fitted gain was
   1.3 to 2% low (stage bench, notes 1.5 and 3.9). Cause: the stage, gain and
   ripple decks modelled the next stage's bottom-plate switch as one 4 um
   NMOS, while the loop and noise decks used a CMOS switch. The OUTP ramp
   kicked its plate to 1.67 V, where the NMOS barely conducts, and the plate
   took about 8 ns to come back to VCM, dragging OUTP with it. The model's
   parameter runs found it (its coarse output came 25 mV off the stage's at
   the slow corners). Fix: the shared fixture takes the CMOS switch of the
   loop deck (8 um NMOS, 16 um PMOS, and the next stage's own inverter for
   the complement). On the gain deck at ss_cold without mismatch the gain
   error fell from 1.434% to 0.328%, and a 12-conversion copy of the ripple
   deck at tt fell from 1.03 to 0.50 mV (coarse output 10.6 to 2.7 mV pp),
   because the switch's on-resistance no longer hangs on PHI2E's high level
   (note 6.7).

1.9 Op-amp outputs past their swing at ff_hot
   Symptom: with the op-amp at twice its units (note 3.11), the ripple at
   ff_hot read 2.67 mV, and the loop bench's loop gain fell to 16 dB at the
   ends of the op-amp's excursion. Cause: the fine phase removes about 300 mV
   of differential overshoot through gamma of 0.53, so each op-amp output
   moves about 0.28 V from VCM, and the telescopic stack keeps its gain only
   down to 0.625 V at ff_hot (open-loop bench), where the NMOS cascode runs
   out of room above the pair. Tried: eight CLS units a side with plate
   switches of 55 um (commit 95c1633). Gamma rose to about 0.6 and the extra
   0.4 pF on OUT slowed the ramps, so each output moved about 0.24 V. With
   the leaves extracted the residue error fell to 0.50 mV at tt and 1.00 mV
   at ff_hot and the ripple to 0.86 mV at ss_hot and 1.49 mV at ff_hot, and
   cls_pole met at tt (1.64 GHz). But the ramp of a +0.5 V input then stopped
   6.07 ns into the 6.25 ns window at ss_hot, and on the whole core that
   level read 6.2 mV against the 2 mV of residue_error, so the change was
   reverted (commit 413c994). Fix: the overshoot fell through faster
   steering (notes 6.12 and 6.15) and the op-amp's gain now holds from
   0.53 V at ff_hot (note 3.13). On the whole core each op-amp output moves
   at most 267 mV, and the ripple reads 0.48 mV at ff_hot (stage and ripple
   benches on the tree of commit 1c2b8db).

1.10 Sampler's bow and skew at ss_cold
   Symptom: the tracking delay bowed by -377 ps at ss_cold, and the sub-ADC
   saw the input 2.7 ns away from the MDAC's sample (review F2 and G5).
   Cause: input and top-plate switches at four to five times their tt
   resistance. Fix: input switches of 14 NMOS and 7 PMOS fingers of 4 um,
   a top-plate switch of 10 NMOS and 16 PMOS fingers (the PMOS-heavy split
   halves its kick on the input pins against an equal split), the PHI1
   drivers sized for 1.1 and 0.7 pF, and the comparators behind a delay of
   four input-switch units held on, 360 ohm of poly and 1.7 pF a side. A
   first delay of a copied input switch and a copied top-plate switch in
   series gave the wrong shape over the range (62 to 448 ps against 460 to
   565 ps of tracking at ss_cold), because the copy of the top-plate switch
   sees the input level and not VCM, so the poly carries the constant part.
   Extracted, the bow is 31.9, -30.5, 21.3 and 8.0 ps and the skew 0.11,
   0.28, 0.05 and 0.07 ns at tt, ss_cold, ss_hot and ff_hot; the kick on one
   input pin is 2.2 to 4.0 mV. The schematic now writes every switch as its
   drawn 4 um fingers, because single wide devices read 1.25 to 1.67 ns of
   delay at ss_cold where the fingers read 1.48 to 1.92 ns. The power bench
   read 2.34 mW at tt on this branch before the start-up and memory work
   was merged.

1.11 Residue remembers the previous decision at the slow corners (open)
   Symptom: the memory deck (one level of +30 mV after itself and after the
   full-scale levels of D = +3 and -3) read 2.83 mV at ss_cold and 0.85 mV at
   ss_hot, against the project's 0.3 mV. Cause, from probed runs of the deck:
   VX still tracked with a time constant of 2.25 ns at ss_cold (0.6 ns at
   tt) and was 0.16 to 0.20 mV off at the sampling instant after a
   full-scale level; and the op-amp's pair drains XP and XN float while FINE
   is low, are kicked by about 33 mV when tracking starts and decay only
   slowly, so the pair's gate-drain capacitance carries about 0.1 mV of
   residue per mV of XP - XN (1.7 mV at ss_cold, 3.2 mV at ss_hot at the
   sampling instant). Moving D before the sampling instant took it only from
   0.33 to 0.27 mV, so the decision lines are a small part. Fix: the wider
   sampler switches of note 1.10; trial copies with switches four times
   wider read 0.33 and 0.29 mV, and with an NMOS of 1/0.15 um between XP and
   XN, on while FINE is low, 0.02 to 0.09 mV at every corner. The equalizer
   is not drawn yet.

2. Drivers
==========

2.1 Stage bench too slow
   Symptom: 215 ns of the stage took 14 CPU minutes. Cause: every finger of
   a kit clock inverter is a device of its own, so the drivers alone held 864
   transistors, and the run used the default sparse solver. Fix: the output
   stages are single wide devices with the widths of the kit inverters they
   stand for, and the stage decks use KLU.

2.2 Complement pairs skewed by 60 to 110 ps
   Symptom: phase and complement crossed far apart. Cause: plain inverters
   have unequal rise and fall, and the buffer path had one stage more. Fix:
   clock-tree cells with a cross-coupled inverter pair tying the two paths,
   16 to 22 ps of skew.

2.3 Strobe lag 0.55 ns at ss_cold
   Symptom: the strobe came too late after PHI1E fell. Cause: too many gate
   stages in the strobe path. Fix: nand2 of PHI1EB and LATCH, nor2 with PHI1E,
   then the output stage, 0.26 to 0.47 ns over the corners.

2.4 Stage bench still 18 CPU minutes a corner
   Symptom: the stage took 1,251 CPU seconds at tt on a loaded machine.
   Cause: the clock inverters and buffers before the output stages were still
   kit cells, about 280 transistors in the drivers alone. Fix: the same
   transistors written with their fingers merged by m and with junction
   areas, 142 devices in the drivers and 1,033 CPU seconds for the same run.
   The residues moved by under 0.1 mV. Device bypass (`.options bypass=1`)
   saved another 14% on the gain deck but moved its gain error from 0.317%
   to 0.271%, so it was not taken, and a looser trtol changed nothing because
   the 100 ps step bound sets the step count.

2.5 Extracted leaves doubled the device count
   Symptom: the ripple bench took 14.4 CPU minutes at tt with lysca_cls and
   lysca_sampler extracted, against about 10 on their schematics. Cause:
   Magic writes every finger of a drawn transistor as an instance of its
   own, 488 transistors for the two leaves where 186 distinct devices are
   drawn, and ngspice spends 70% of the run loading device models. Fix: make
   extract runs signoff extract and scripts/merge_fingers.py, which writes
   the fingers of one device as one instance with m and mult equal and keeps
   the junction areas of each net. The ripple bench then took 8.6 CPU
   minutes at tt and read 1.0737 mV against 1.0734 mV, and a 300 ns profile
   of the same deck showed the same 7,231 time points in half the load time.

2.6 Whole core over the CPU budget
   Symptom: with the whole extracted core in the stage decks, the clean CI
   of commit 8a13e22 printed 234.5 CPU minutes for signoff/lysca.toml and
   31.4 for signoff/mdac.toml, over the 200 of the budget, while three other
   simulations shared the machine. Cause: a 300 ns profile of the stage deck
   at tt spent 72% of its time loading devices, at 23,927 iterations over
   7,245 time points. The analog clock was a pulse whose four corners a tick
   are breakpoints, although only the threshold bridge into the cosimulated
   sequencer saw it, and XSPICE devices force trtol to 1, so the 100 ps step
   bound and the breakpoints set most of the step count. Fix: the cosimulated
   sequencer takes its clock from a digital oscillator with the same edges,
   and the stage decks run with a 200 ps largest step: 17,421 iterations
   (27% fewer) and residues within 0.08 mV of a run at reltol 1e-4 (the
   previous deck read within 0.09 mV of it), coarse outputs within 1.6 mV.
   Raising trtol through xtrtol was measured too and not taken: at 2, 3 and
   7 the residues moved by 0.24, 0.43 and up to 0.60 mV.

2.7 Drawn-core benches on one instance a finger
   Symptom: the clean CI of commit ca991de printed 166.4 + 37.1 = 203.5 CPU
   minutes, over the 200 of the budget. Cause: signoff/mdac.toml simulated
   signoff's own extraction with every finger an instance, where the stage
   configuration simulates the merged one of note 2.5: a signoff sim of the
   sampler bench at tt took 3.1 CPU minutes on it, and one of the sampler
   and op-amp benches together 1.6 CPU minutes on the merged netlists. The
   model's copies of that bench, which the open item blamed, run on the
   merged netlist: leaving out their strobe part saved about 20 s a run.
   Gear integration was measured too and not taken: a 120 ns profile of the
   stage deck took 33% more time points. Fix: signoff/mdac.toml names the
   merged netlists, and make extract extracts from layout/extract.toml,
   which names none. Every figure of the drawn core's benches stayed within
   0.1%, and the clean CI of commit de82298 printed 163.6 + 13.1 = 176.7
   CPU minutes.

3. Op-amp
=========

3.1 Gain of 37 dB in the first cut
   Cause: channel lengths of 0.15 to 0.25 um give gm ro of about 10, and the
   loads under CMFB ran in triode. Fix: L = 0.35 um throughout and a lower
   current density.

3.2 Replica bias off by 100 mV
   Cause: the current per micron depends on width in this PDK (2 um and
   160 um differ by 14%), and nf does not reproduce it. Fix: every branch is a
   row of identical unit instances, and the replica takes one unit of each.

3.3 Output common mode ran away by 0.4 V in the fine phase
   Cause: the loads' channel charge kicked the shared VBP by 55 mV at turn-on,
   and 8 pF of gates on a 10 uA diode took 40 ns to recover. Fix: all load
   current under CMFB, a local decoupled tail gate and two small
   charge-compensation capacitors.

3.4 Output hold did not hold
   Cause: a regular PMOS barely conducts at 0.9 V. Fix: low-Vt transmission
   gates.

3.5 Gain at full swing fell to 35 dB at the hot corners
   Cause: cascode saturation voltages of 0.16 to 0.24 V and a VCASN diode in
   strong inversion. Fix: lower-density cascodes and a weaker VCASN diode, for
   40.5 to 44 dB.

3.6 Op-amp output common mode 0.88 V low after power-up
   Symptom: with RST_N released 100 ns after AVDD was up, the first fine
   phases ended with both op-amp outputs near ground. Cause: the cascode and
   CMFB references carry 2 pF each and are charged by 5 uA units, so they
   settle about 0.5 us after AVDD; VBCM started at AVDD and held the loads
   off. Fix: the start-up bench holds RST_N low for 1 us after AVDD is up, as
   a power-on reset would, and the first fine phases then end within 7.3 mV
   of VCM at tt.

3.7 The loop gain figure read a low-frequency resonance
   Symptom: the loop bench's loop gain did not follow the op-amp's gain.
   Cause: leakage at OUT and the 1 Gohm bias paths make the loop gain rise
   20 dB a decade below about 20 kHz, and the figure took the peak there.
   Fix: the op-amp's DC gain times the median feedback factor from 10 to
   100 MHz, at mid-swing and at both ends of the excursion.

3.8 Bias paths of 100 Gohm lose VX at 85 C
   Symptom: loop gain of 13 to 35 dB at the hot corners. Cause: junction
   leakage across the longer bias paths. Fix: the paths stay at 1 Gohm.

3.9 Fine phase slower than budget with the telescopic op-amp (open)
   Symptom: closed-loop tau of 2.7 to 3.6 ns and 20.9 to 37.4 dB of loop gain
   at the ends of the excursion, against 2.0 ns and 40 dB. Cause: the gain
   collapses at the ends of the swing at the hot corners (at ss_hot it halves
   at 0.62 V and 1.17 V). Twice the current gives tau of 1.6 to 2.2 ns but
   still 19 to 36 dB at the ends. A two-stage op-amp met both at every
   corner, but the specification names a telescopic op-amp that is off
   outside the fine phase, so it was reverted. Fix: open. More CLS units (a
   larger gamma) would lower the gain needed at the ends.

3.10 References not settled 0.4 us after AVDD
   Symptom: with the start-up bench shortened to 0.58 us and RST_N released
   at 0.4 us, the first fine phase ends 368 mV off VCM at ss_cold. Cause:
   VBCM still slews about 9 mV/ns at the release and VCASN and VBN still
   move, although the VCASN and VCASP generators now carry two and three
   times their current. The two charge-compensation capacitors tuned at tt
   are still in. Fix: note 3.15.

3.11 Fine phase at twice its budgeted tau on the drawn core
   Symptom: with the six leaves extracted, the loop bench read f_u of 36 MHz
   and tau of 4.2 ns at tt (3.4 ns on the schematic), and about 9% of the
   coarse overshoot was still on OUT at PHI2E. Cause: the loop crosses at
   beta gm over the whole capacitance the op-amp drives through the CLS
   units, about 2.7 pF with OUT's 1.6 pF, and ten units a side give 4 mS.
   Trials on the schematic at tt: twelve CLS units a side 3.0 ns, twice the
   op-amp 2.05 ns, both 1.77 ns, and both with the plate switches doubled to
   keep cls_pole 2.0 ns, because the wider switches load AMP. Fix: the
   op-amp at twice its units (0.92 mA while FINE is high, 2.31 mW for the
   stage at tt). Extracted, in loop bench runs of commit 59a8cca, tau is
   2.46 ns at tt, 2.01 ns at ss_cold and 3.3 ns at ss_hot and ff_hot (open
   at those), and the drawn op-amp reaches 927 MHz at ss_hot in its
   open-loop bench. In a diagnosis deck on the schematic at tt the fine
   phase now ends with about 1 mV on VX, the op-amp's 0.55 V excursion over
   its gain, not an unsettled tail.

3.12 Standing common-mode error of the drawn op-amp (open)
   Symptom: in the start-up bench the first three fine phases at tt end -73,
   -19 and -14 mV from VCM with the drawn op-amp at twice its units, against
   -22, -2 and +1 mV on its schematic. Cause, as far as read: the extracted
   CMC node carries 14 fF of wiring to the load drains LN and LP, which fall
   when the loads turn on, and 3 fF to FINE and CLSA, which rise, so CMC keeps
   a charge that the switched-capacitor CMFB cannot remove. Two more empty
   slots between the LN and CMC buses took 2.5 fF off and left the first three
   phases at -74, -20 and -16 mV. A larger compensation capacitor on FINE (3.4
   um against 3.0 um) made it worse (-101 mV), because CMC ends high. Fix:
   open. Sense capacitors of 10 um instead of 7 um gave 44 mV at tt and 111 mV
   at ss_hot on the drawn op-amp, but tau rose from 2.46 to 2.65 ns at tt, so
   they were not kept.

3.13 Loop gain of 11 dB at the ends of the excursion at ff_hot
   Symptom: the loop bench, its ends taken to 0.72 V differential (the
   excursion of a 0.30 V overshoot at gamma = 0.45 plus 50 mV), read a loop
   gain of 25.6, 33.6, 16.6 and 10.8 dB at the ends at tt, ss_cold, ss_hot
   and ff_hot, extracted, and the open-loop chord gain over the excursion was
   49.5 dB at ff_hot (loop and opamp benches on commit aa405c1). Cause: the
   low-Vt pair left the NMOS cascode no room above it at the low end, where
   the telescopic stack kept its gain only down to 0.615 V at ff_hot, and
   the loads and PMOS cascodes ran short at the high end at ss_hot. Fix: a
   regular-Vt pair of 10/0.25 um units, which buys about 0.1 V at the bottom,
   tail units of 8/0.3 um with a tail-gate replica held at the tail's own
   drain voltage, so the tail keeps its current where it leaves saturation,
   regular-Vt NMOS cascodes of 12/0.4 um, PMOS cascodes of 16/0.3 um and loads
   of 8/0.3 um with 0.27 V across them at ss_hot. The ends now read 36.0,
   38.9, 27.8 and 30.4 dB, tau 2.23, 1.89, 2.94 and 2.97 ns, the chord gain
   59.0 dB or more, and the gain holds from 0.53 V to 1.27 V at ff_hot
   (loop and opamp benches on commit 7f34bd0, extracted). The 38 dB of the
   plan is not reached at the hot corners. At ff_hot with OUTP at 0.54 V the
   tail sits at 0.20 V and leaves 0.17 V each to the pair and the cascode,
   about 40 kohm on the squeezed side, which bounds the gain near 56 dB,
   while 63 dB would need about 0.3 V each. Loads of 16/0.35 um left the
   output common mode 151 mV high, and PMOS cascodes of 32/0.5 um raised
   tau at ff_hot from 2.71 to 2.98 ns on the schematic, so neither was kept.

3.14 Output common mode 30 mV high with the regular-Vt pair
   Symptom: the op-amp bench reads an output common-mode error of +29 to
   +38 mV at the residue instant, extracted, against -5 to +6 mV with the
   low-Vt pair (op-amp bench on commit 7f34bd0). Cause, as read on the
   schematic: the tail's drain sits near 0.12 to 0.2 V, so the tail's current
   follows the common mode of VX, which sits about 40 mV low after the
   op-amp turns on, while the CMFB's replica sees VCM. Fix: with the bias
   generators of note 3.15 the op-amp bench reads +1.8, -2.2, -3.4 and +12.2
   mV at tt, ss_cold, ss_hot and ff_hot.

3.15 Biases still charging when the sequencer leaves reset
   Symptom: the start-up bench read 897 mV at ss_cold and 41.7 mV at tt on
   the whole extracted core (review F4). Cause: VBN, VCASN, VCASP and VBCM
   each carry about 2 pF of MIM and the doubled op-amp's gates, charged in
   turn by 12 to 23 uA, and VBCM's capacitor to AVDD held it at the rail
   until VBN and VCASN were up, after which it slewed about 1 V on the
   replica's 23 uA, settling near 560 ns at ss_cold in a deck of the op-amp
   and its biases alone. Fix: the VBN and VCASN generators at twice their
   devices, VBCM's capacitor to AVSS, and the capacitor from FINEB onto VBN
   that cancelled the tail's kick at tt removed. With AVDD ramped in 200 ns,
   IBIAS, VBP and the op-amp's bias nodes settle within 0.14 us of AVDD at
   every corner, and the bench reads 28.8, 30.4, 40.3 and 19.9 mV at tt,
   ss_cold, ss_hot and ff_hot (start-up bench, commit f37c2ad's tree), for
   0.099 mW at tt. The ramp sources' gate biases are not in this bench.
   Capacitors of 15 um on VCASN and VCASP instead of 31 um were tried and not
   kept: the cascode gates were kicked by about 170 mV in each fine phase.

3.16 Standing common-mode error after the biases settle (open)
   Symptom: with note 3.15 the first three fine phases after reset end 7 to
   48 mV below VCM (start-up bench, clean-CI run of commit b567519). They end
   alike at tt and ss_hot, and still move at ss_cold (38, 27 and 13 mV) and
   at ff_hot (7, 26 and 24 mV). Cause of the standing part, from copies of
   the start-up deck with the extracted core edited: each mV by which VBN
   moves between CLSA and PHI2E costs about 9 mV of output common mode (15 uA
   of tail per mV, through the sense capacitors' share of about 0.16 of CMC
   and the loads' 9 mS), and each fC left on CMC costs 5.1 mV. The tail's
   turn-on kicks VBN by 15 mV; the ZCD's tail sink, 448 um2 of gate on IBIAS,
   kicked IBIAS by 37 mV at the rise of RAMP and by -30 mV at STOP, which
   reached VBN through VBP (note 6.18); VCASP ends the fine phase 24 to 44 mV
   high, slewing back on 20 uA; the loads' turn-on drags VBCM 7 to 9 mV down
   through the refresh before CLSA; and XKBC, the capacitor that puts FINE's
   charge on CMC, is worth about 100 mV and differs by 40 mV over the
   corners. An ideal tail bias read 4.5 to 8.1 mV at tt but +36 mV at ff_hot.
   Tried: the ZCD on a local diode with the tail's capacitor on VBN removed,
   26.4, 41.6, 30.8 and 8.5 mV at 0.15 mW more than note 3.15 (branch
   helper-startup, not merged because the power row would pass 2.5 mW). Fix:
   open. The arithmetic asks for VCASP's generator at twice its current
   (about 36 uW) and a CMFB that refreshes CMC from a buffered reference.

4. Sub-ADC
==========

4.1 Thresholds at a third of their ideal value
   Cause: each strobe's channel charge pulled the unbuffered ladder taps by up
   to 185 mV during the decision. Fix: 1.8 pF on every tap and smaller input
   devices.

4.2 Outer thresholds 4 mV too wide
   Cause: with a 16 kohm ladder the taps (4.4 to 7 ns) had not recovered from
   the previous reset kick. Fix: an 8 kohm ladder.

4.3 Random decisions within 3 mV of a threshold
   Cause: the default reltol of 1e-3. Fix: reltol = 1e-4 in the sub-ADC and
   comparator decks. The sub-ADC deck later went back to the default reltol
   to meet the CPU budget, because its threshold fit allows two misfits and
   its 4.5 mV steps set the resolution. The 3-sigma threshold error moved
   from 22.9 to 24.6 mV (clean-CI runs of 2c88696 and b9e01eb), and a sample
   takes 33 CPU seconds instead of 54.

4.4 Comparator undecided at ss_cold_rclow
   Symptom: in make crossed on commit ae02257 the comparator bench at
   ss_cold_rclow found no decision within 10 ns of the strobe, where it read
   2.15 ns on commit d40b9a6. Cause: the bench stepped the input to 1 mV
   below the ideal threshold, and the comparator's own offset without
   mismatch is about -0.8 mV, so almost no overdrive was left. Fix: the bench
   runs twice and the second run steps 1 mV from the threshold that the
   first run's sweeps found. It then reads 1.32 ns at tt and 1.87 ns at
   ss_cold, and 1.59 ns at ss_cold_rclow in make crossed.

4.5 Sub-ADC thresholds widened by the input delay
   Symptom: with the comparators behind a delay network of 0.4 pF a side,
   every sub-ADC run failed because D5 never rose. Cause: the six
   comparators' kickback on the shared delay node takes a share of the
   input difference proportional to 1/C, which widened the thresholds by
   33% on 0.4 pF, 14% on 0.9 pF and 5.8% on 1.7 pF, alike at tt, ss_cold
   and ff_hot. Fix: 1.7 pF a side and a 230 ohm resistor at each end of the
   ladder, which narrows its span by 5.4%. The threshold row reads 22.6 mV
   at tt and 20.3 mV at ss_cold over 30 samples. The correction rests on a
   ratio of capacitances and was checked at three corners without mismatch
   and at tt and ss_cold with it.

5. Sequencer and flow
=====================

5.1 Phases 1.2 ns after the clock in the cosimulation
   Cause: d_cosim's delay defaults to 1 ns. Fix: delay = 100 ps.

5.2 Reset test found two unknowns on the gate netlist
   Cause: UNIT_DELAY = #1 is 1 ns under the kit's timescale, longer than the
   10 ps check delay. Fix: zero unit delay.

5.3 Setup slack of -1.10 ns in the first flow run
   Cause: an output delay referred to the rising edge timed the falling-edge
   outputs in half a period. Fix: a 2.5 ns budget after each output's own
   launching edge.

5.4 Register-to-register slack of 0.16 ns
   Cause: the phases were decoded from the count plus one, and the counter
   reset to 15 through slow set flops. Fix: the register holds the next tick,
   resets to 0 and is decoded directly.

5.5 Op-amp bench stopped at the second fall of FINE
   Symptom: with the schedule of review F5 (FINE from tick 10, CLSA from
   10.5), the op-amp bench stopped with "timestep too small" at 72.19 ns, the
   second fall of FINE and CLSA in its clocked copy, at every corner. Cause,
   as far as read: ngspice's step control at that edge, not the circuit. No
   node of the clocked copy jumps there, and moving the edge by 1 ns or
   writing the sources as PWL failed the same way, while a 50 ps maximum step
   moved the turn-on time from 1.63 to 2.04 ns. Fix: the run ends at 72 ns,
   after the residue instant at 70.68 ns, which is the last time any figure
   reads.

5.6 Flow's setup slack halved by the new schedule
   Symptom: setup slack 0.059 ns against 0.109 ns with the old schedule (flow
   runs of commits 1fb84af and c4a053b). Cause: PHI2E now equals bit 3 of the
   tick register, synthesis merges the two flops, and the merged flop drives
   the counter, the falling-edge copy of PHI2E, the OR gate and the pin, so
   its half-tick path to the copy is the worst. Fix: none needed, the slack is
   met at the slow corner with the 5% derate.

6. Coarse phase
===============

6.1 ZCD slow at ss_cold
   Symptom: 0.68 to 0.82 ns from the VX crossing to STOP. Cause: the
   preamplifier's gain of about 11 let its output rise at only 1.5 V/ns, the
   first inverter tripped near 1.0 V while the mirror balanced near 0.5 V,
   and the tail ran in triode. Fix: low-Vt pair, 400 uA tail, a PMOS gain
   stage matched to the load so its trip point tracks the balance, and one
   inverter with a strong PMOS on STOP: 0.35 to 0.39 ns at every corner (zcd
   bench).

6.2 Ramp current 40% low and drifting
   Symptom: 342 uA instead of 550 uA at DC, falling through the window.
   Cause: a quarter-strength cascode diode left the source at 0.11 V, in
   triode, and the turn-on charge kicked both bias gates. Fix: a replica
   diode and resistor for the cascode gate and 5 pF of MOS decoupling.

6.3 Slope step at mid-swing
   Symptom: the ramp current fell 18% partway up the swing. Cause: with the
   switch after the cascode, the node between them follows OUT once OUT
   passes it and takes current into its own capacitance. Fix: the switch
   sits between source and cascode and the dump on the cascode's source.

6.4 Transmission-gate steering rejected
   Symptom: the coarse error spread grew to 158 mV at ss_cold. Cause: the
   node between gate and cascode rested at the far rail between conversions
   and pushed about 0.3 V into OUT when RAMP rose. Fix: reverted to 6.3.

6.5 Coarse error spreads by 60 mV at ss_cold (open)
   Symptom: 141 to 202 mV at ss_cold against 30 mV of allowed spread, 14 mV
   at tt. Cause: the first conversion after each change of D reads 184 to
   202 mV and the other 27 read 141 to 168 mV, with the same ZCD delay, so
   VX itself is disturbed after a reference change. Fix: open.

6.6 Reverse conduction at high OUT (open)
   Symptom: the overshoot is about 40 mV lower at a residue of +0.5 V at the
   slow corners. Cause: the dump pulls the cascode source below a high OUT
   and the cascode conducts backwards. Fix: open.

6.7 Supply ripple through the coarse phase grew fourfold (open)
   Symptom: with 20 mV pp at 3.1 MHz on AVDD, the coarse-phase output swings
   10.9 mV pp at tt against 2.5 mV with the first cut's ramp sources, and the
   settled residue 1.07 mV at tt, 5.96 mV at ss_cold and 6.74 mV at ss_hot
   (ripple bench, sign-off run of commit 8cf4863, lysca_cls and lysca_sampler
   extracted). Cause: the supply reaches the coarse output through the switch
   drivers, not through the ramp sources or the ZCD. Copies of the ripple
   deck of 12 conversions at tt each fed one group of blocks from a clean
   2 ohm supply (make-free trial decks, not kept): with the ramp sources
   clean the residue read 1.83 mV, with the ZCD clean 1.19 mV, with the
   sampler, CLS, op-amp and bias clean 0.84 mV, and with the drivers clean
   0.26 mV against 1.03 mV (coarse output 1.47 mV pp against 10.6 mV). Among
   the drivers, a clean PHI2E driver alone gave 0.33 mV (coarse 2.1 mV) and
   a clean COARSE driver 0.67 mV, while PHI1, PHI1E, PHI2, PRESET, RAMP,
   FINE and CLSA changed nothing. Their high level sets the on-resistance of
   the switches in series with OUT's loads during the ramp (the next stage's
   bottom-plate switch and the CLS plate switches to VCM), and the fine phase
   then passes a tenth of the coarse ripple at tt and over half at ss_cold
   (note 6.8). Fix: open. The switch gates would need a drive that does not
   follow AVDD, or the fine phase must settle as budgeted.

6.8 Larger ramp sources slowed the fine phase (open)
   Symptom: the loop bench's closed-loop tau rose from 3.67 to 3.99 ns at tt
   and from 4.22 to 5.62 ns at ss_hot when the ramp sources of note 6.2
   replaced the first cut's (loop bench, the same tree otherwise, lysca_cls
   and lysca_sampler extracted). Cause: source and cascode went from 220 to
   440 um on the PMOS side, and their drain capacitance on OUT lowers gamma,
   the CLS units' share of OUT's load, so the loop gain and bandwidth fall.
   The slow-corner gain of the stage (row gain_corners) and the ripple
   rejection fall with them. Fix: open; narrower output devices at the same
   current, or more CLS units.

6.9 ZCD slowed by its drawn wiring
   Symptom: the extracted ZCD took 0.65 ns from the VX crossing to STOP at
   tt against 0.35 ns on its schematic, and 0.50 ns at ss_cold against the
   0.43 ns row. Cause: 15 to 30 fF of wiring on A, D1, B and STOP, and the
   STOP wiring inside the ramp sources. Fix: supply rails away from the
   signal buses, the fast nets on the nearest tracks and short straps
   (0.465 ns at tt), then the ZCD at twice its size (800 uA tail, 320 uA
   sink, pair, loads, gain stage and STOP driver doubled): 0.368 ns at tt
   and 0.400 ns at ss_cold extracted (signoff/mdac.toml run on the drawing
   branch). A 1.5 times ZCD read 0.438 ns at ss_cold. The larger ZCD costs
   0.26 mW, and the power row read 2.03 mW at tt against 1.77 mW. Doubling
   the STOP driver alone gained 12 ps, because B slowed almost as much as
   STOP sped up.

6.10 Gain-stage sink node tracked B
   Symptom: the sink node BS carried 25 fF, mostly from full-height straps.
   Cause: the enable switch above the sink runs in triode, so BS moves with B
   and its capacitance adds to B's. Fix: short straps and the sink placed
   beside its switch (19 fF).

6.11 OUTP ramp source's output resistance below 200 kohm when hot (open)
   Symptom: the chord output resistance over the swing is 219, 278, 187
   and 159 kohm at tt, ss_cold, ss_hot and ff_hot extracted, against the
   plan's 200 kohm, and 91 kohm at the crossing ss_hot_rclow (make
   crossed). Cause: at 1.71 V the source, enable and cascode share 0.455 V
   above the top of the swing, and the cascode gate's 14 kohm level shift
   leaves the source 0.197 V at ss_hot and 0.149 V with low poly, in triode
   at the top of the swing. A longer level shift saturates the source but
   brings the cascode to the edge of triode there, and the fast ramp then
   overshoots less at the high end: with 20 kohm (34 kohm on the OUTN side)
   the chord read 333, 374, 203 and 290 kohm, but the zcd bench's overshoot
   spread rose from 6, 5, 34 and 9 mV to 32, 20, 110 and 48 mV and the
   stage read 4.36 mV of residue error at ff_hot_lv (commit 10b70d4, make
   crossed and signoff sim runs); with 16 kohm in an edited copy the chord
   read 275, 330, 225 and 213 kohm, the spread 13, 6, 62 and 22 mV, and the
   stage 0.86 and 0.84 mV at ss_hot and ff_hot but 3.0 mV at ff_hot_lv. A diode bias without the resistor, 1 or
   2 um by 0.35 um, read 129 kohm or less at ss_hot. Fix: open, the 14
   kohm stands (signoff/pending).

6.12 Current steered 0.7 to 0.95 ns after the crossing on the core's wiring
   Symptom: with the core's STOP and STOPB wiring (34.3 and 35.6 fF) as
   fixture capacitors, the zcd bench steered both ramp currents 0.70 to
   0.95 ns after the VX crossing and the differential overshoot of the
   fastest ramp reached 487 to 551 mV (zcd bench on commit c4a053b with the
   bench of de17078). The OUTN side steered 0.10 to 0.23 ns after the OUTP
   side, which the old figure, read on OUTP alone, did not show. Cause: STOP
   and STOPB crossed the core into standard-cell-strength gates (a nand2_4
   into the 60 um PMOS dump, a nor2_4 with series hvt PMOS into the NMOS
   dump). Fix: only STOP crosses the core (26.9 fF), each source buffers it
   and drives its dump from a gate sized for it, and the ZCD's STOP inverter
   grows to 20/2.5 um with the same 8:1 ratio. The steer came to 0.43 to
   0.53 ns, the worst overshoot to 311 to 328 mV and the nominal one to 238
   to 269 mV (signoff/mdac.toml zcd bench on commit 8e0de78). The slow
   corners still miss the plan's 0.43 ns: about 0.27 ns of it passes in the
   preamplifier and gain stage before STOP starts to rise, and a ZCD 1.25
   times larger read 0.484 ns at ss_hot in a trial deck. A low-Vt STOP PMOS
   and a stronger gain-stage sink were each faster but moved the trip point
   by up to 6 mV, an input offset, so neither was kept.

6.13 Source turned off from the dump gate kicked S2
   Symptom: with each enable opened straight from its dump gate, the
   overshoot rose by 5 to 7 mV at ss_hot. Cause: the enable's gate edge
   kicked S2 up before the dump held it. Fix: the enable opens from a
   delayed copy of the dump gate through minimum-size inverters, which
   lowers the overshoot by 3 to 4 mV against a source left on and saves
   about 0.09 mW at tt (power bench on commit 8e0de78, 2.22 mW against
   2.31 mW in the clean-CI run of b9e01eb).

6.14 Dumps held 0.4 to 1 ns past the end of RAMP at ss_cold
   Cause: weak RAMP pull-ups in the new steering gates. Fix: pull-ups of
   twice the width; the dumps release within 0.2 ns of RAMP falling.

6.15 ZCD on for a whole tick before RAMP
   Symptom: the ZCD's 1.12 mA flowed through PRESET, about 0.13 mW at tt,
   while the earliest crossing comes about 1.7 ns after RAMP rises. Fix: the
   ZCD is enabled by RAMP alone (lysca_mdac ties its EN and ENB to RAMP and
   RAMPB, and COARSE holds only the CLS plates), and the RAMP driver takes
   the output stage of the COARSE driver for the ZCD's gates. On the zcd
   bench with the core's STOP wiring the crossing-to-STOP delay fell from
   0.352 to 0.383 ns to 0.327 to 0.359 ns, the steer from 0.431 to 0.528 ns
   to 0.406 to 0.500 ns, the worst overshoot from 311 to 328 mV to 279 to
   299 mV and the spread from 9 to 31 mV to 4.5 to 24.8 mV over the four
   corners (signoff/mdac.toml zcd bench, uncommitted tree after c0d852d).
   Why the detector is faster when it has been on for a shorter time was
   not read out node by node.

6.16 ZCD tail left on after STOP
   Symptom: with the ZCD enabled by RAMP, the power bench read 2.29 mW at tt
   against the 2.25 mW that leaves room for the sampling and start-up
   repairs (uncommitted tree after 127821a with the op-amp of note 3.13).
   Cause: the preamplifier's 0.8 mA flowed for the rest of RAMP after STOP,
   about 2.9 ns of the 6.25 ns window on average. Fix: a second switch in
   series with the tail, opened by a minimum-size inverter from STOP. With
   the pair off, A stays high on the mirror's leakage and the gain stage's
   sink holds B low, so STOP stays high until RAMP falls and the ramp
   sources need no latch. Power 2.23 mW at tt (power bench, uncommitted tree
   after 127821a). The switch node loads the tail: at 80 um it cost 5 ps of
   STOP delay and took the worst overshoot at ss_hot to 300.7 mV, at 120 um
   301.2 mV, at 40 um 299.8 mV, against 298.7 mV without it (signoff/mdac.toml
   zcd bench), so it is drawn at 40 um.

6.17 Residue drifts over the first conversions after the warm-up
   Symptom: a fixed input drifted by 0.16 to 0.31 mV over the ripple
   bench's record once the supply tone was fitted out, with a time constant
   of 147 to 187 ns. Cause: the OUTP ramp source's cascode gate sat on 28
   kohm and a diode into 5 pF, about 170 ns, and the first PRESET after the
   operating point, with OUTP floating at 1.58 V, kicked it by -51 mV
   against the running -15 mV. Holding both cascode gates with 1 uF in a
   trial left the repeated level flat. Fix: the OUTP cascode gate biased by
   20 uA through 14 kohm, which reads 0.07 to 0.13 mV (time constant 73 to
   99 ns). The OUTN side keeps its 10 uA. Hanging the level shift from the
   source diode made it worse (0.34 and 0.54 mV at tt and ff_hot), because
   the cascode gate's kicks then reached the source gate. ramp_p_rout rose
   to 219, 278, 187 and 159 kohm with it.

6.18 ZCD's tail sink kicks IBIAS
   Symptom: in the start-up deck at tt IBIAS rose 37 mV at the rise of RAMP
   and fell 30 mV below its level at STOP, recovering in about 4 ns, and VBP
   stayed 4 mV high through the fine phase. Cause: the ZCD's tail and sink,
   448 um2 of gate at l = 1 um on IBIAS, take and return about 0.17 pC of
   channel charge as they enter and leave saturation, on about 4 pF. Tried:
   the tail and sink mirrored from a local diode fed by one IBIAS unit, as
   the ramp sources are, which removed the kick and made the ZCD faster
   (delay 0.297 to 0.331 ns, steering 0.377 to 0.472 ns, overshoot 251 to
   282 mV in the zcd bench, commit ab46a40 on branch helper-startup). It
   costs 52 uW at tt and is not merged yet, because with the sampler's and
   the start-up work it would pass the 2.5 mW of the power row. Fix: open,
   with the power saving of the ramp sources turned off once steered.

7. Layout
=========

7.1 Bottom plates shorted to units and dummies
   Cause: the MIM generator's abutment box sits 0.73 um off the device
   centre, so every unit landed off its planned place and the risers touched
   plates. Fix: generated cells are centred on their bounding box.

7.2 Via enclosure errors in lysca_cls
   Symptom: 688 via.5a and via.4a errors. Cause: a via on a 0.23 um finger
   strip of a generated device sees no metal1 enclosure from the subcell.
   Fix: metal1 painted in the parent past the via ends, and 0.085 um metal1
   pads around the kit-cell pin vias.

7.3 capm.11 and met3.3d in the sampler's metal3 channels
   Cause: other metal3 must keep 1.34 um from the MIM and 0.4 um from wide
   plates. Fix: four tracks of 0.44 um in the 3.0 um that is left.

7.4 Magic did not finish the sampler
   Cause: the loop that moves a device clear of the risers stepped by exactly
   1.0 and compared against 1.0, which rounding never let end. Fix: a step of
   1.05.

7.5 Sampler bench found no crossing at ss_cold
   Cause: the input tracks with about 2 ns of delay there, so the first ramp
   was too short. Fix: 14 ns of ramp before the crossing.

7.6 Switches four to five times weaker at ss_cold (open)
   Symptom: the CLS plate switch reads 297 ohm at ss_cold against 77 ohm at
   tt (pole 0.36 GHz against the 1.6 GHz that lysca_cls.spice states), and
   the sampler's tracking delay bows by -369 ps at ss_cold against a 41 ps
   limit (mdac bench rows cls_pole and sampler_tracking_bow, extracted). The
   plate switch reaches 75 ohm only at tt. Cause: 1.71 V of gate drive on
   slow low-Vt devices at -40 C. Fix for the sampler (note 1.10); the CLS
   plate switch is open, see also note 1.5.

7.7 Levels of D = -3 sit 1.3 mV above the rest
   Symptom: in the stage bench at tt the five levels below -312.5 mV read
   about 1.3 mV above the others after the fit (doc/stage_tt.png, clean CI
   of commit 00d5196). Cause: in the extracted sampler VX coupled 10.22 fF
   (side P) and 10.54 fF (side N) to the bottom plate of unit 0, the unit of
   the -312.5 mV comparator, against 9.64 to 10.0 fF for units 1 to 5. Four
   drawing details added to it, each found by changing it alone and
   extracting again: unit 0's plate bus ran 1.2 um from the edge of the VX
   header (0.4 to 0.6 fF), unit 0's input switch stood next to the VX
   switches (0.2 fF), the VX strips stopped inside the end units of rows 1
   and 4, and column 4 had no strip beyond its plate contacts, which gave the
   C1 units a gradient of about 0.4 fF. Fix: the VX strips run the whole
   height of the array, the right dummy column carries a pair of strips
   without vias, a metal4 AVSS plate lies under the VX header and over the
   plate buses, and the plate switches start 6 um clear of the VX switches.
   The six C1 units of a side now lie within 0.08 fF (extraction of commit
   d485022), at a cost of 48 fF more
   from each VX to AVSS. In stage bench runs of commit d485022 the
   residue error went from 1.26 to 0.64 mV at tt and from 1.95 to 1.75 mV at
   ff_hot, and was 0.73 mV at ss_hot. The cross coupling of the edge units to
   the other side's VX is still 0.15 to 0.25 fF low, because they have
   dummies where the others have units of the opposite side.

7.8 Noise bench lost its operating point on the drawn sampler
   Symptom: with lysca_sampler extracted, the noise bench spent about 15
   minutes a corner in gmin and source stepping, then gave no value, with a
   singular matrix at xss.bp6. Cause: the C2 plates were labelled BPP6 and
   BPN6 in the drawing, not BP6 and BN6 as in the schematic, so the bench's
   probes of bp6 and bp7 made new floating nodes. Fix: the plate labels take
   the schematic's names, and noise reads 72.9 uV at tt in 34 s. The coupling
   reader, which had printed 0 for a net that was not there, now fails.

7.9 Op-amp tail current off in the first extraction
   Symptom: the extracted op-amp's gain fell by 2.8 dB and its supply
   current rose by 12%. Cause: the 15 um bias device XNP was drawn as three
   5 um fingers, which the kit models in another width bin, and VBN moved.
   Fix: XNP is drawn as one 15 um finger, and every bias mirror keeps the
   schematic's finger width. The switches XTS, XLS and the holds are drawn
   as narrower fingers than their schematic devices, so they simulate in
   other width bins (a small effect on a switch, but a difference all the
   same).

7.10 CMFB off in the first drawn op-amp
   Symptom: -57 mV of output common-mode error and 5.3 ns turn-on. Cause:
   the CMC net ran the full height of the cell and carried 173 fF, which
   upset the charge balance of XKBC and the sense capacitors. Fix: the CMFB
   capacitors and refresh switches moved beside the loads, which brought CMC
   to 75 fF, the error to -1.9 mV and turn-on to 2.2 ns at tt.

7.11 Drawn op-amp short of its unity-gain frequency
   Symptom: 579 MHz at tt in the first drawing against 650 MHz. Cause: 180 fF
   on each output, from single-finger units in guard rings of their own and
   long output tracks. Fix: two-finger units on shared drains, holds split
   the same way and narrow output buses 3 um apart, 106 fF an output, and
   671.7 MHz at tt. ss_hot stayed at 544.5 MHz, where the schematic with no
   wiring gave 567.5 MHz. The op-amp at twice its units (note 3.11) reaches
   927 MHz at ss_hot and 1098 to 1184 MHz at the other corners.

7.12 Stale GDS after a failed layout script
   Symptom: make layout passed although the Tcl script had failed. Cause:
   Magic exits with 0 after a script error, and the previous GDS files were
   still in place. Fix: make layout deletes the GDS files before it runs.

7.13 One-sided gate straps split short devices
   Symptom: LVS found more devices than the schematic on the 0.15 um
   transistors of the ramp sources and the ZCD. Cause: at l = 0.15 um the
   generator places the gate contacts alternately above and below the
   fingers, so a strap on one side left every other finger's gate apart.
   Fix: gate straps above and below the fingers.

7.14 Whole core misses function_tt at the first level of D = -2
   Symptom: with the whole extracted lysca_mdac in the stage bench (a trial
   configuration, not kept), the level at -300 mV read 8.25 mV after the fit
   at tt and the other 32 levels stayed within 1.2 mV. That level is the only
   one where D0 rises. Cause, first reading: each decision line carries
   240 fF of wiring in the drawn core against 123 fF in the sampler alone,
   and the comparator's latch drove it with a 4 ns edge (its bench loaded it
   with 13 fF). With output drivers in the comparator D0 rose within 1 ns,
   but the level still read 7.87 mV, so the edge was not the cause. Cause,
   second reading: the D0 header ran 0.8 um from the VBP header across the
   core, 38 fF between them, so the rise of D0 kicked VBP, which has about
   260 fF in all, by some 0.25 V, and the ramp sources and the op-amp lost
   their bias for that conversion. IBIAS likewise had 36 fF to VINN. Fix:
   the bias headers keep 12 um to their neighbours on both sides (0.4 fF from
   each decision line to VBP, under 8 fF from IBIAS to any signal), and the
   comparators drive their decisions through inverters sized for 0.3 pF
   (decision time 1.32 ns at tt and 1.87 ns at ss_cold into that load). With
   both, the stage bench on the whole extracted core read 1.30 mV at tt and
   1.54 mV at ss_hot, but 2.03 mV at ff_hot against the 2 mV of
   residue_error, at the two ends of the full scale (trial configurations,
   not kept). The core's STOP wiring puts the ZCD delay in the stage at
   0.42 ns against 0.31 ns, so the overshoot and the offset it leaves after
   the fine phase grow (47 mV at ff_hot), and the residue at +0.5 V input
   reaches 547 mV, where the fine phase compresses. With the op-amp at twice
   its units (note 3.11) and the sampler's equal fringe (note 7.7) the whole
   core reads 0.89 mV at ss_hot but 2.74 mV at ff_hot, where the ZCD delay in
   the stage is 0.42 to 0.43 ns against 0.37 to 0.39 ns on the leaves and
   the op-amp's outputs reach the end of their swing (note 1.9). With eight
   CLS units it read 1.15 mV at ff_hot but 6.2 mV at ss_hot. With the fine
   phase of notes 3.13, 6.12, 6.15 and 6.16 and the schedule of review F5
   the whole core reads 0.42 to 1.11 mV over the four corners, and it is now
   in the stage benches (stage bench on the tree of commit 1c2b8db).

7.15 Core's phase and decision headers cost 0.18 mW
   Symptom: the power bench read 2.49 mW at tt on the whole extracted core
   against 2.31 mW on the extracted leaves joined by the schematic's wires
   (power runs of the same tree, commit c0d852d with the leaves' and the
   core's configuration). Cause: every metal4 header ran on to the core's
   left edge, where the ports were labelled, so the phase and decision lines
   carried 2.7 pF more than inside the leaves, all of it charged at 20 MS/s.
   Fix: each header spans only its own taps and the port sits at its left
   end. The extra capacitance fell to 1.2 pF and the power to 2.40 mW at tt
   (power bench, uncommitted tree after c0d852d).

8. Model
========

8.1 Fine phase leaves an offset that clips a full-scale tone
   Symptom: the model's SNDR was 53.8 dB at tt and 47.4 dB at ss_hot and
   ff_hot, and the transistor stage gave a residue of 517 mV at tt and
   531 mV at ff_hot for a +0.5 V input, beyond the ideal back end's 500 mV.
   Cause: the fine phase's closed-loop tau of 4.0 ns at tt (5.6 ns at
   ss_hot) in a 10.9 ns window leaves about 8% of the 205 to 230 mV coarse
   overshoot, some 17 mV of offset at tt. Without the overshoot the model
   gives 60.8 dB at tt. Fix: open, a loop tau of at most 2 ns as budgeted or
   less overshoot.

8.2 Sub-ADC and MDAC see the input 2.5 ns apart at ss_cold
   Symptom: the model's SNDR was 43.0 dB at ss_cold, 56.9 dB without the
   tracking delay. Cause: the sampler's tracking delay is 1.55 to 2.04 ns at
   ss_cold and the strobe comes 0.53 ns after the sampling instant, so a
   near-Nyquist full-scale tone moves about 78 mV between the two, more than
   the 62.5 mV of redundancy (review case S2). Fix: open, faster input
   switches at ss_cold (note 7.6).
