.. ==============================================================================
.. datasheet.rst : Lysca front pipeline stage
.. ==============================================================================

=====
Lysca
=====

Fully differential 2.5-bit, gain-of-4 front stage of a 10-bit 20 MS/s
pipelined ADC on SKY130.

1. Design
=========

Lysca resolves 2.5 bits with six StrongARM comparators, subtracts the decision
times Vref from the sampled input and amplifies the difference by 4. The
residue is formed by hybrid two-phase charge transfer. In the coarse phase a
cascoded PMOS source ramps OUTP up from AVSS and a cascoded NMOS source ramps
OUTN down from AVDD until a zero-crossing detector (ZCD) sees the virtual
ground nodes VXP and VXN cross and steers both currents away. In the fine
phase a telescopic op-amp settles the remaining error through correlated
level-shifting (CLS) capacitors, so the ramps' overshoot and the supply error
it carries need no correction of their own. The technique follows
Precision Hybrid Pipelined ADC (Markova, 2014), sections 2.3 and 2.4.

The block diagram below shows the signal path. Every block is a hand-written
SPICE subcircuit on the 1.8 V devices of the PDK, with the kit's MIM
capacitors and res_high_po resistors. The sequencer is SystemVerilog.

::

    VINP/VINN --+----------------> lysca_subadc (lysca_ladder, 6 x lysca_comparator) --> D0..D5
                |                                      | decisions
                v                                      v
         lysca_sampler (2 x 8 units, bottom-plate switches, reference DAC on VREFP/VREFN)
                | VXP/VXN                              | C2 on OUTP/OUTN
                +--> lysca_zcd --STOP--> lysca_ramp_p / lysca_ramp_n --> OUTP/OUTN
                +--> lysca_opamp --AMPP/AMPN--> lysca_cls (2 x 6 units) --> OUTP/OUTN --> next stage
    CLK 320 MHz --> lysca_sequencer --> lysca_drivers --> PHI1 PHI1E PHI2 PHI2E PRESET RAMP COARSE FINE CLSA STROBE
    IBIAS 50 uA --> lysca_bias --> mirrors in the ramps, the ZCD and the op-amp

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Subcircuit
     - Contents
     - Main numbers
   * - lysca_sampler
     - 2 x 8 MIM units (C1 = 6 Cu, C2 = 2 Cu a side), CMOS input switches,
       bottom-plate switches, reference and feedback switches gated by D
     - Cu = 10 x 10 um, 0.21 pF
   * - lysca_cls
     - 2 x 6 CLS units, plate switches to VCM and to the op-amp, output presets
     - C_CLS = 1.26 pF a side
   * - lysca_ramp_p, lysca_ramp_n
     - cascoded sources with replica cascode bias, enable and dump switches
     - 0.66 mA a side, 0.30 V/ns
   * - lysca_zcd
     - low-Vt NMOS pair, mirror load, PMOS gain stage, STOP driver
     - 400 uA tail while COARSE is high
   * - lysca_opamp
     - telescopic op-amp, switched-capacitor CMFB, output hold switches
     - 0.45 mA tail while FINE is high
   * - lysca_bias
     - NMOS mirrors from IBIAS, no self-biased loop
     -
   * - lysca_ladder, lysca_comparator
     - 16 res_high_po segments; StrongARM with signal and reference pairs
     - thresholds at +-62.5, +-187.5, +-312.5 mV
   * - lysca_drivers
     - phase drivers on AVDD with complement pairs, comparator strobe
     - output stages sized by load, 0.05 to 0.3 pF
   * - lysca_sequencer
     - 16-tick state machine on DVDD, falling-edge retiming
     - 320 MHz clock

2. Ports
========

The ports of lysca_stage are listed in the following table. The sequencer sits
beside it on DVDD and drives the S-prefixed phase inputs.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - 1.71 to 1.89 V analog supply and ground
   * - DVDD
     - supply
     - sequencer supply, equal to AVDD at each corner
   * - CLK, RST_N
     - input
     - 320 MHz clock and active-low asynchronous reset of the sequencer
   * - VINP, VINN
     - input
     - 1.0 Vpp differential around 0.9 V
   * - VREFP, VREFN
     - input
     - DAC references, 1.15 V and 0.65 V, each through 20 ohm
   * - LREFP, LREFN
     - input
     - ladder references, the same values on their own pins
   * - VCM
     - input
     - 0.90 V through 20 ohm
   * - IBIAS
     - input
     - 50 uA sunk into a diode-connected NMOS
   * - OUTP, OUTN
     - output
     - residue, +-0.5 V differential
   * - PHI2E
     - output
     - residue sampling phase of the next stage
   * - D0 to D5
     - output
     - thermometer decisions, valid during PHI2

3. Operation and timing
=======================

One conversion takes 16 ticks of the 320 MHz clock (3.125 ns each), so the
stage converts at 20 MS/s. Every phase is registered, and an edge written
".5" is retimed by a falling-edge flop. The phases are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Phase
     - Rises
     - Falls
     - Action
   * - PHI1
     - 0
     - 7
     - input plates track VIN
   * - PHI1E
     - 0
     - 6
     - VX held at VCM; its fall is the sampling instant
   * - LATCH
     - 6
     - 15
     - comparator window; the strobe also waits for PHI1E low at the switch gates
   * - PHI2
     - 8
     - 15.5
     - DAC plates to VREFP or VREFN by decision, C2 plates to OUT
   * - PHI2E
     - 8
     - 15
     - next stage samples; its fall is the residue instant
   * - PRESET
     - 8
     - 9
     - OUTP to AVSS, OUTN to AVDD
   * - RAMP
     - 9
     - 11
     - ramps run until STOP, a 6.25 ns window
   * - FINE
     - 11
     - 15.5
     - op-amp on, its outputs held at VCM until CLSA
   * - CLSA
     - 11.5
     - 15.5
     - CLS plates on the op-amp outputs, 10.9 ns of settling before PHI2E falls

The ideal transfer is OUT = 4 VIN - D Vref, with Vref = VREFP - VREFN = 0.5 V
and D from -3 to +3. The thresholds lie at +-Vref/8, +-3 Vref/8 and
+-5 Vref/8. The CLS plates sit at VCM while PRESET or RAMP is high and float
between tick 11 and 11.5, so the op-amp takes over from the ramps without a
step. Everything that disturbs OUT at the end of a conversion (PHI2, FINE and
CLSA falling) comes after PHI2E has fallen.

The figure below shows one conversion at tt: the coarse ramp from the presets
to the crossing, the overshoot, and the fine phase moving the CLS plates to
bring VX back to zero.

.. image:: settling_tt.png

4. Electrical characteristics
=============================

Each row of the specification is judged by ``signoff run`` at tt (1.8 V,
27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V,
85 C), with resistors and capacitors high at ss and low at ff. The column
Netlist says whether the row was simulated on a schematic, on a netlist with
extracted leaves, or on the model. signoff calls a row "schematic" while any
block in its bench is still a schematic. The six leaves of the MDAC core
(lysca_sampler, lysca_cls, lysca_ramp_p, lysca_ramp_n, lysca_zcd and
lysca_opamp) are simulated from their extracted layouts in every bench that
uses them, and the sub-ADC, the drivers and the bias from their schematics. Noise is an estimate from
.noise, since ngspice has no periodic noise analysis.

The stage's rows are given in the following table, generated from the run
named in its first line.

.. include:: characteristics_lysca.rst

The rows on the drawn leaves of the MDAC core are given in the following table.

.. include:: characteristics_mdac.rst

The transfer and the error after the fit at tt are shown below, from the stage
bench's 33 levels.

.. image:: stage_tt.png

The supply ripple record at tt is shown below, 32 conversions with 20 mV pp at
3.1 MHz on AVDD through 2 ohm.

.. image:: ripple_tt.png

The rows still open are listed in signoff/pending with their best figures and
the attempts made. At the slow corners the fine phase has not settled at
PHI2E, so the fitted gain is 1 to 2% low and part of the supply ripple reaches
the residue (design notes 1.5, 6.7 and 6.8).

5. Layout
=========

The MDAC core is drawn by layout/lysca_mdac.tcl in Magic from the PDK's device
generators (``make layout``, GDS in build/layout, never committed). The
sampler's 16 units form a common-centroid array inside a ring of 20 dummies,
with the two sides mirrored about the centre and the C2 units in the four
centre places. VX runs on metal5 strips of equal length on both sides, and no
VX wire runs beside an OUT wire. The twelve CLS units of both sides interleave
in one row. The op-amp's pair, cascodes and loads are rows of two-finger units
in the order P N N P P N N P P N, with a dummy at each row end, and its inputs
and outputs leave on opposite edges. The two ramp sources are drawn by one
procedure, the NMOS side as the complement of the PMOS side, each as one row of
devices between its supply rails and a stack of signal buses. The ZCD's input
pair is split into halves in the order P N N P between dummies. Every drawn
cell passes the PDK's KLayout
DRC deck and Magic's full rules and matches its schematic in Netgen
(signoff/mdac.toml).

The stage benches simulate Magic's extraction of each drawn leaf with its
parallel fingers written as one instance (m and mult equal to the finger
count) by scripts/merge_fingers.py. The nets, junction areas and wiring
capacitors are Magic's, and the device model is evaluated once per device
instead of once per finger, which halves the ripple bench's CPU time.

The drawn leaves are shown below (pictures drawn by scripts/plot_layout.py
from the GDS).

.. image:: lysca_sampler_layout.png

.. image:: lysca_cls_layout.png

.. image:: lysca_opamp_layout.png

.. image:: lysca_ramp_p_layout.png

.. image:: lysca_zcd_layout.png

6. Verification
===============

Every bench is a plain ngspice deck in bench/. The residue is read at the fall
of PHI2E, and one gain and one offset are fitted against 4 VIN - D Vref with D
from the comparators of the same conversion. Where the fitted gain is below
one, each level's error is divided by it, so a flat or dead output reads as
the whole sawtooth. The benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Circuit
     - Figures
   * - stage
     - whole stage, 2 warm-up and 33 levels from -0.5 V to +0.5 V, none
       within 2 mV of a threshold
     - residue_error_mv, fitted_gain, coarse error, ZCD delay, strobe lag
   * - gain
     - stage less its sub-ADC, decisions from the deck, 6 levels, 10
       mismatch samples
     - gain_error_pct
   * - ripple
     - stage less its sub-ADC, 125 mV input, 20 mV pp at 3.1 MHz on AVDD,
       32 conversions
     - ripple_mv, rejection
   * - startup
     - whole stage, AVDD ramped from zero with RST_N low
     - cm_error_mv
   * - power
     - whole stage with the sequencer as kit cells
     - power_mw
   * - subadc, comparator
     - ladder and six comparators, 30 mismatch samples; one comparator
     - threshold_error_mv, decision time
   * - opamp, loop, noise
     - op-amp alone; fine-phase loop at AC; .noise
     - A, f_u, margins, tau, input noise
   * - zcd, ramp
     - ZCD with both ramp sources on the stage's loads; each ramp source
     - zcd_delay_ns, I0, R_O, slope
   * - sequencer, logic, flow
     - drivers with the cosimulated sequencer; cocotb and Icarus; OpenROAD
     - phase timing, failures, slack
   * - cls, sampler, opamp, coupling
     - drawn leaves, extracted (signoff/mdac.toml)
     - plate pole, tracking delay, unity-gain frequency, VX to OUT coupling

Three faults are planted as patches applied to a copy: a STOP driver drawn at
a plain inverter's width (row zcd_delay), a sequencer whose PHI2 loses its
falling-edge copy (row logic_bench), and a CLS unit drawn on the wrong side
(LVS of the drawn core). Each turns a passing item into a failing one.

The block benches were also run once, outside CI, at five crossed corners
(``make crossed``, table in doc/crossed_corners.md). The review of the plan
and of the first cut is kept in doc/design_review.rst, and the design failures
met so far in doc/design_notes.rst.
