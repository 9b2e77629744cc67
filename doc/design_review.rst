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
