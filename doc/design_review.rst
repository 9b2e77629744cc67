.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings of the capwake plan
.. ----------------------------------------------------------------------------

==========================
capwake design review
==========================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each case below was worked by hand. The table keeps
the failing case, its severity, the fix taken into the design and the bench
row of ``signoff/capwake.toml`` that covers it. A row marked pending is listed
in ``signoff/pending`` until its bench or part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 125 C and 3.3 V each TIA averages 1.22 V from Vcm at Cx = 0 and
       peaks 0.32 V from a rail, and out reaches 0.43 V. A0 under about 43 dB
       there fails linearity, under about 51 dB the sense-stray row.
     - serious
     - Wide-swing class-A output stages, A0 of 60 dB from 0.3 V to
       avdd - 0.3 V and 70 dB within Vcm +- 1 V; Cf of 30 pF.
     - ``opamp_gain`` bench (rows ``opamp_a0_swing``, ``opamp_a0_mid``);
       ``linearity`` at both temperature extremes; ``stray_sense`` at Cx = 0
   * - 2
     - A 10 pF stray on exc at Cx = 5 pF kicks vcmx by 20.6 pC each p2d. A
       buffer that regulates only the mean leaves 7 to 9% of it when S2 and
       S4 open, 21 to 36 mV of output shift.
     - serious
     - Class-AB vcmx driver sized to settle the kick inside the p2d window.
     - ``stray_exc`` at Cx of 0 and 5 pF; ``midsupply_loop`` bench
       (row ``vcmx_error``)
   * - 3
     - The model used Cs = 2.5 pF, while cap_cmim moves Cs by 10% at the
       corners and the sensor base stays, about 100 mV of transfer shift.
     - serious
     - The model takes Cs, Cf and C2 from block runs at the corner.
     - ``model_agreement`` (pending, the model is not built yet)
   * - 4
     - At fast_hot the bench's 10 uA source would sink into the clamped ibias
       diode, ten times the sleep limit.
     - serious
     - Series switch at ibias, clamps only behind it; the bench source is a
       PMOS mirror on avdd that stays on and is counted.
     - ``sleep_current``
   * - 5
     - About 6,000 us of whole-macro transient at 2 to 3 CPU-seconds per
       simulated microsecond overruns the 30 minute CI aim.
     - serious
     - Runs sized to what each row needs; the rate and CI time are measured
       and recorded.
     - ``doc/verification.rst``
   * - 6
     - The rppd corners alone spread the sensitivity by 1.26, wider than the
       1.22 of the 396 mV/pF +- 10% stretch window.
     - minor
     - Recorded as expected unmet until a trimmed mode exists.
     - ``sensitivity_stretch`` (printed)
   * - 7
     - S1 and S3 without dummies inject about 110 fC into TIA1 as p1d ends,
       about 9 mV of baseline and exc-stray shift.
     - minor
     - Half-size dummies on S1 and S3.
     - ``baseline``, ``stray_exc``
   * - 8
     - The strays bench ran at Cx = 5 pF only, while the sense-stray shift is
       largest at Cx = 0.
     - minor
     - Both stray rows run at Cx of 0 and 5 pF.
     - ``stray_exc``, ``stray_sense``
   * - 9
     - Stability was judged only in phase 1. In START TIA2 is a follower
       driving the sense node, and vcmx carries the plates only in phase 2.
     - minor
     - The stability bench holds the switches in phase 1, phase 2 and
       precharge; vcmx is judged with the plates on it.
     - ``stability_tia``, ``stability_midsupply``

2. Second review
================

A second reading of the plan added the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A 10 pF stray on sense shifts out by f*Rf*10 pF*dVos, 2.4 dVos at tt.
       With dVos at 3 mV sigma a part at 7 mV misses the 15 mV limit while
       the strays bench, which runs without mismatch, passes.
     - serious
     - Input pairs sized for a smaller dVos; the mismatch samples are rerun
       with 10 pF on sense.
     - ``stray_sense_mismatch`` (16 fixed-seed samples at tt)

3. Findings after the first whole-macro runs
============================================

The cases below came from the first cut's sign-off run and its waveforms,
and from a later review of the revised budgets. Each is fixed in the design
as stated. None eases a requirement.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Between packets each TIA output ramps at (Vout - Vcm)/(Rf*Cf), and
       the opamp needs an input error of that slope over 2*pi*GBW to
       follow. The two virtual grounds end their phases about 15 mV apart
       in the first cut (GBW near 5.7 MHz, Cf 30 pF), so 10 pF on sense
       moves out by -50 to +55 mV and the transfer bends by up to 1.04%.
     - serious
     - Cf of 60 pF and an opamp of 25 MHz GBW at tt, so GBW*Cf is about
       1,130 MHz*pF at ss and 125 C. A class-AB output stage recovers from
       the virtual-ground dip at the phase-1 plate edge in about 6 ns
       instead of 40 (``doc/design_notes.rst``, section 1.2). In run S3
       stray_sense is -8.0 to +6.6 mV and linearity 0.11% at most.
     - ``stray_sense`` and ``linearity`` at every corner; ``tia_gap``
       (``core_gap`` bench, virtual-ground gap at the sense-switch
       openings, at most 2.8 mV) and ``core_sense_shift`` (the core's
       sense-stray shift, at most 7.5 mV) at every corner
   * - 12
     - The first cut cost 9 to 11 CPU-seconds per simulated microsecond of
       the whole macro, 492 CPU-minutes for one sign-off run, over four
       hours on a 2-core CI machine.
     - serious
     - Whole CI held to 200 CPU-minutes. Integration settings, windows and
       the phase generator's device count were set against the figures
       that they move; the benches simulate the core's extraction with its
       fingers merged. Run S3 took 131.2 CPU-minutes.
     - CPU-minutes of each bench in ``doc/verification.rst``, section 3;
       the windows against long ones (``make windows``), section 2
   * - 13
     - The ripple at Cx = 0 (5.02 mV at tt, 5.87 mV at fast_hot) was read
       as a copy of a vcm step at the phase-1 plate edge, passed to out at
       full size by the subtracter's reference leg.
     - serious
     - The path was traced (section 1.3 of ``doc/design_notes.rst``): the
       reference leg's C2 goes to vss, 2 pF at each R1 tap filters the TIA
       output spikes, and the class-AB TIA output stage shrinks the
       virtual-ground dip that kicked vcm through the input pair.
     - ``wake_ripple`` at every corner; ``vcm_step`` (``midsupply_loop``
       bench, the largest vcm excursion in the 250 ns after either plate
       edge), a stretch row that is printed and gates nothing
   * - 14
     - With the switches parked in phase 2 during START, TIA2 follows into
       17.5 pF of sense capacitance with a feedback factor of one, the
       state that limits its phase margin once the GBW rises.
     - serious
     - In START the plates sit on vcmx through p2d, S5 and S6 stay open and
       the new switch S7 parks the sense node on vcm.
     - ``stability_tia`` with the switches held in each state;
       ``phase_precharge_hold`` and ``phase_gap``, which includes the gap
       from the fall of pre to the first sense switch
   * - 15
     - With Cf = 60 pF every settling window grows, and repeating the
       transfer and stray runs would bring the count to about 5,100 us.
     - serious
     - The stray rows read the wake bench and no whole-macro run is
       repeated. Each window ends once the faster poles have died and the
       Rf·Cf tail is extrapolated: 2,737 us of wake, transfer and
       baseline.
     - CPU-minutes of each bench in ``doc/verification.rst``, section 3
   * - 16
     - The tracking gap (largest at Cx = 0) and the TIA offset difference
       (seen at Cx = Cs over mismatch) widen the same gap between the
       virtual grounds, and no single row sees their sum.
     - serious
     - GBW*Cf of 1,040 MHz*pF and a dVos sigma of 0.9 mV are design
       targets; the core reaches about 1,130 MHz*pF and 0.65 mV (30
       fixed-seed samples of the core at tt). In run S3 the sum is 8.0 +
       3.9 = 11.9 mV.
     - goal ``stray_sense_sum``, the worst ``stray_sense`` shift plus the
       worst ``stray_sense_mismatch`` shift, at most 15 mV

4. Findings while building the model and the flow
=================================================

The cases below came from building the model, its block runs and the
sequencer's flow, and from reading the routed sequencer's timing. Each was
shown on a run or in the design files.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The tracking term of the plan, 2*Csense*f/(2*pi*GBW*Cf), is only as
       good as its GBW. Read as the unity crossing of the loaded opamp
       (9.2 MHz at tt), it made the model's gain 1.1% high at slow_cold
       and -40 C, 7.3 mV of disagreement at the ends of the transfer,
       because 60 pF of Cf puts the output pole below that crossing.
     - moderate
     - The opamp block run reads GBW from the -20 dB/decade part (gain
       times frequency at 100 kHz, 23.3 MHz at tt), and the term keeps the
       1 of (1 + 2*f*Rf*Csense) that the plan dropped.
     - ``model_agreement`` at every corner and temperature (2.1 to 2.7 mV
       in the runs of ``doc/verification.rst``, section 7)
   * - 18
     - A fall of wake cleared the synchroniser at once, and the state and
       output registers then sampled a next state that could change just
       before their clock edge: one cycle of a metastable enable,
       precharge or run. wake is a false path in the SDC, so no timing
       report showed it.
     - moderate
     - The synchroniser's output resets the state and output registers,
       at once when wake falls and released in step with the clock, which
       the flow times as recovery and removal. The macro now sleeps when
       wake falls, without a last clk_run pulse.
     - ``logic_bench`` (its reference model expects sleep at once, with
       wake moved half a nanosecond off every check); ``flow_hold`` and
       ``flow_setup`` hold the recovery and removal paths
   * - 19
     - OpenSTA does not time the AND gate that makes clk_run, because the
       gated clock only reaches an output port, so a late gate enable
       would not show in the flow's slack.
     - minor
     - None needed: the gate's latch is transparent only while clk is
       low, so its output can only change in the low phase. The arrival
       times of a flow run before finding 18's change read 0.15 ns (fast)
       and 0.37 ns (slow) after the fall of clk at the gate.
     - not covered by a row; ``doc/design_notes.rst``, section 2
   * - 20
     - The flow's ``make lvs`` exits 0 on ihp-sg13g2 as installed, because
       the platform names no LVS deck, so a passing flow says nothing
       about the routed netlist.
     - minor
     - The flow script does not use it and says so; the routed sequencer
       is not taken to the macro's layout, which holds only the core.
     - not covered by a row

5. Review of the signed-off macro
=================================

The macro, signed off with its core drawn, was read at transistor level by
reviewers of the circuits, the testbenches, the drawn core and the
structure, and the plan for the modes and the drawn blocks was read again.
Findings 21 to 37 came from that reading, and finding 47 from a later
reading of the datasheet and README. A row marked open is taken up
with the work named in its fix and has no row yet. Findings 38 to 46, from
the review of the reliability repairs, are not listed here yet and are
open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Every wake forward-biased the vcm-well diodes of the midsupply
       (MDPA, MDPB): the gate_p nodes and their 6 pF were parked at avdd,
       and the enable edge joined them to the diodes' p+ drains while the
       well (vcm) was still near 0 V, 0.84 to 0.94 V for about 0.2 us, and
       vcm overshot by 49 to 84 mV.
     - serious
     - Both gate_p lines are clamped to vss in sleep by NMOS switches
       driven by enb, so no diode drain rises above its well at either
       edge. Every other node that a junction sees in sleep is parked too:
       the bias cell's stack nodes, the TIA input pair's well and gate7,
       and the core's reference plate.
     - ``junction_startup`` and ``vcm_overshoot`` (bias and midsupply from
       power-down and back, every corner); ``junction_macro`` (whole
       macro, fast_hot)
   * - 22
     - Gate stress. The kit's process specification rates sg13_hv gates at
       3.3 V at 27 C only for L of 0.6 um (NMOS) and 0.5 um (PMOS) or more,
       while 122 rail-swing gates were drawn at 0.4 to 0.45 um and the
       supply goes to 3.6 V. In a wake at fast_hot CB lifted gate7 of the
       TIA output PMOS to 4.01 V.
     - serious
     - Every sg13_hv device is drawn at its rated length, with the
       switches resized against the on-resistance budget. gate7 is
       held by a PMOS diode to the ibias node at wake and tied to avdd in
       sleep. Small MIM on the fast nodes of the phase generator and the
       level shifter hold them within the rails at the clock and enable
       edges. The datasheet states the 3.3 V rating.
     - ``device_vgs``, ``device_vgd``, ``device_vds`` and ``device_vgb``
       (whole macro over a wake, running and sleep at fast_hot, at most
       avdd + 0.1 V); ``tests/test_devices.py`` (every sg13_hv gate at its
       rated length); the gate rating in the datasheet, section 3
   * - 23
     - MIM size. C2A and C2B of the subtracter and XCC, XCD and XCX of the
       midsupply were larger than the 75 by 75 um of rule MIM.g, and the
       macro held 157,400 um2 of MIM, 90% of what rule MIM.gR recommends
       for a whole chip.
     - serious
     - The subtracter's R1 and R2 are doubled to 800 and 400 kOhm,
       which halves C2 to 8 pF and its taps to 1 pF, and the midsupply's
       decoupling of vcm, drive, gate_n and gate_p moves to sg13_hv MOS
       capacitors. The macro holds 114,631 um2 of MIM, every device
       within 75 by 75 um.
     - ``tests/test_devices.py`` (every MIM within 75 by 75 um, the macro
       within 120,000 um2); the area table of the datasheet; DRC of the
       drawn core. The other blocks are drawn later.
   * - 24
     - The whole-macro rows never ran at ss, 125 C, 3.6 V with wcs
       passives, where the core alone misses its tia_gap and
       core_sense_shift budgets.
     - moderate
     - Open: the crossed corners are closed, and the whole macro judged
       at the slowest crossing, with the stopped-clock detector.
     - open
   * - 25
     - The midsupply loops were judged with their loads as in phase 2 only.
       In precharge the vcm buffer also drives sense through S7 and the
       subtracter's reference leg: 59.1 to 61.0 degrees against the 66.4
       to 67.8 reported.
     - moderate
     - The stability bench reads both midsupply loops with the plates,
       the core and the subtracter held as in phase 1, phase 2 and
       precharge, and prints the lowest margin.
     - ``stability_midsupply``
   * - 26
     - The subtracter loop's operating point came from ngspice's transient
       fallback, because the bench opened S5 to S7 and left sense without
       a DC path.
     - minor
     - The stability bench holds the core in phase 1 while the
       subtracter's loop is read, so sense has a DC path and the
       operating point converges without the fallback.
     - ``stability_subtractor``
   * - 27
     - Antenna. The drawn core's en line (357 um of Metal4 to 0.8 um2 of
       gate) gives a ratio of 208.8 against 200 in rule Ant.b at both
       opamps' MC1 gates, and signoff checks no antennas.
     - serious
     - Open: antenna diodes and the kit's antenna deck on every drawn
       block come with the drawing of every block.
     - open
   * - 28
     - The core's floorplan. TIA2 sits 260 to 370 um from its Rf and Cf,
       there are no guard rings, the supply tracks drop 10 to 13 mV, the
       Rf bars have no dummies and sense runs unshielded.
     - serious
     - Open: the mirrored floorplan of the plan's layout section comes
       with the drawing of every block.
     - open
   * - 29
     - Cs is a MIM that spreads by 10% while the sensor's base does not,
       so out at Cx = 2.5 pF sits about 110 mV below avdd/2 at slow_cold
       and 87 mV above it at fast_hot. The baseline row runs at tt only.
     - moderate
     - The datasheet gives the untrimmed output at Cx = 2.5 pF at every
       corner. The offset trim and the external reference come with the
       two modes.
     - datasheet, section 4.3; trimmed rows open
   * - 30
     - The datasheet said that the sleep figure includes the bias source
       that stays on, but the source's output carries nothing once the
       ibias switch opens, and its reference branch is outside the macro.
     - minor
     - The datasheet says so, and that a chip must power its reference
       down in sleep.
     - datasheet, sections 3 and 4.4
   * - 31
     - Every leaf schematic is a grid of devices joined by labels, with no
       wire.
     - moderate
     - Open: the leaves are redrawn as schematics with the modes in them.
     - open
   * - 32
     - A stopped or stuck clock while ready is high leaves ready high while
       out drifts towards avdd/2.
     - serious
     - Open: a detector on avdd, retriggered by the phase clock, drops
       ready through the sequencer.
     - open
   * - 33
     - The trim hardware built from the project's own cells would add
       about 450 MOS to today's 237 and raise the cost of every
       whole-macro run in proportion.
     - serious
     - Open: static avdd-level trim bits with no shifter, NMOS-only bank
       switches and no decoder, about 60 devices.
     - open
   * - 34
     - The gain trim cannot hold 2% at 125 C with rppd alone (+2.05% at
       125 C, -0.96% at -40 C).
     - serious
     - Open: Rf of rppd with about 7% of rhigh in series.
     - open
   * - 35
     - A Cs bank of plus or minus 15% scales with the cap corner and covers
       a sensor base of only -4% to +1%.
     - serious
     - Open: seven bits spanning 1.99 to 3.13 pF at typical.
     - open
   * - 36
     - The MIM budget of 110,000 um2 left out the Miller capacitors and
       the midsupply's loop and reference capacitors, and a MOS capacitor
       whose gate sits 0.5 to 0.75 V above its body is hardly denser than
       MIM.
     - serious
     - Every MIM is listed by name in the datasheet within 120,000 um2.
       The subtracter's R1 and R2 are doubled at the same gain and pole,
       which halves C2 and its taps, and MOS decoupling is used only
       where its gate sits 1 V or more from its body at slow_cold.
     - ``tests/test_devices.py``; the datasheet's area table
   * - 37
     - Trim codes or ext_ref changing while ready is high lose or double
       one packet, a 69 mV step that takes about 14 us to recover.
     - moderate
     - Open: the codes change only in sleep, and ext_ref passes through
       the sequencer, which re-runs START and SETTLE.
     - open
   * - 47
     - No supply order was given, and the device and junction rows were
       stated for every use.
     - moderate
     - Supply order stated, and rows narrowed to a wake after power-on.
     - datasheet, sections 3 and 4.8, and README
