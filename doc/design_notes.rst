.. ==============================================================================
.. design_notes.rst : design failures met and how they were fixed
.. ==============================================================================

============
Design notes
============

Each note gives the symptom, its cause and the fix. The notes are grouped by
block and kept in the order the failures were met. Figures at a single corner
come from `signoff sim signoff/lysca.toml BENCH --corner CORNER` runs of the
bench named while the circuit was changed, and figures over the corners from
the sign-off run of commit 92a46b6.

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
   is mostly proportional to the residue (-1.4% at ss_cold) and OUT still
   moves 4 mV in the last 2 ns before PHI2E falls. Cause: not found yet. The
   closed-loop time constant of 3.0 to 4.0 ns against the planned 2.35 ns
   leaves the fine phase unsettled, but that part is nearly the same for every
   level. Fix: open, listed in signoff/pending.

1.6 A broken stage passed the residue fit
   Symptom: with the ZCD inputs swapped the ramps never run and OUT stays
   near -1.1 V, yet the stage bench reported 2.07 mV of residue error.
   Cause: the fit of one gain and one offset took a gain of 0.37 and absorbed
   the flat output. Fix: the planted fault is judged by the gain row, and the
   stage bench prints fitted_gain beside the error, so a fit far from 4 is
   seen in its table.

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
   comparator decks.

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
