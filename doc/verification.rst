.. ----------------------------------------------------------------------------
.. verification.rst    How the capwake figures are made
.. ----------------------------------------------------------------------------

=========================
capwake verification
=========================

1. Benches
==========

Every figure of the specification comes from a plain ngspice deck in
``benches/`` that ``signoff`` runs at each locked corner, or from one of
three command benches: ``transfer`` and ``model`` (``capwake/bench.py``),
which compose their decks from the header and netlist that signoff gives
them, and ``flow``. Two configurations
run in CI: ``signoff/capwake.toml`` (the whole macro and its blocks) and
``signoff/capwake_core.toml`` (the drawn core: DRC, LVS, extraction and the
core's own limits). In both, the core is simulated from its layout:
``make pex`` extracts it with Magic and merges identical parallel fingers
into one device (``capwake/netlist.py``), and signoff matches that netlist
against the schematic before each run. The other blocks are simulated from
their schematics with estimated wire loads, because they are not drawn.

The whole-macro decks include ``benches/fixture.inc``, which holds the
supplies, the bench bias source (a PMOS mirror on avdd that stays on in
sleep), the sensor varactor, the pad capacitance of the two sensor pins, the
5 pF load on out and the sequencer. The sequencer runs in Icarus through
d_cosim, and its outputs reach the level shifters through 1 kOhm with 1 ns
edges. Each whole-macro run starts from a power-on ramp with every node at
zero (dvdd first, then avdd), because the latches of the level shifters
leave ngspice's operating point without a solution. wake rises at 2 us and
precharge is released 11 us later, at tstart = 13 us.

Each whole-macro deck writes its waveform into its run folder, and
``capwake.measure`` turns it into figures. That module is product code,
tested in ``tests/test_measure.py`` on signals with known answers, in both
orders where it picks a worst, and on missing or garbled input.

The stress and startup benches write every node voltage to a binary raw
file instead. ``capwake.stress`` reads the run's own deck and netlist
(``run.sp`` and the files that it includes), finds every MOS with its four
terminals under the names that ngspice gives them, and takes over the whole
record the largest gate-source, gate-drain, drain-source and gate-bulk
voltage, the largest forward bias of any source, drain or n-well junction
(against the substrate at vss), and the largest excursion of any MOS
terminal beyond the rails. Its log lists the device and time of each worst
figure. A netlist with a cell that is neither defined nor a kit passive, a
missing node or a cut raw file fails the bench. ``tests/test_stress.py``
holds its known answers. signoff checks no voltages across devices, so
these rows are the project's own check.

Two checks of the netlists run with the project's tests, after the build.
``tests/test_devices.py`` holds every sg13_hv gate at the length that the
kit's process specification rates at 3.3 V (0.6 um NMOS, 0.5 um PMOS),
every MIM within 75 by 75 um (rule MIM.g of the kit's layout rules), and
the macro's MIM within 120,000 um2, counted with each cell's placements by
``capwake/devices.py``, which also prints the area table of the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Bench
     - Circuit
     - Run
     - Figures
   * - wake
     - whole macro, Cx of 0 and 5 pF (vsense = -1, +1)
     - 115.4 us: base window to 62.0 us, 10 pF from exc to ground to
       84.2 us, then 10 pF from sense to ground to 115.4 us
     - fs_ratio, settle_us, ripple_mvpp, ready_us, ready_margin_us,
       power_mw, exc_shift_mv, sense_shift_mv
   * - transfer (command)
     - the model's block runs (section 7), then the whole macro, Cx stepped
       2.5, 1.25, 0, 3.75, 5 pF, at 3.3 V and both temperature extremes
     - 191.0 us, points at 44.2, 79.8, 115.4, 155.4 and 191.0 us
     - sensitivity_mv_pf, linearity_pct, model_agreement_mv, out and the
       model's out at each point, the model's figures
   * - model (command)
     - the model's block runs and a 42 us current run of the whole macro
       (section 7)
     - block runs, 42 us
     - average_current_ua, start_ua, running_ua, sleep_ua, the model's
       figures
   * - baseline
     - whole macro, Cx = Cs, 16 fixed-seed mismatch samples at tt
     - 56.2 us, 10 pF on sense from 34.6 us
     - offset_mv, sense_shift_mv
   * - sleep
     - whole macro, awake from 2 to 6 us
     - 30 us, current averaged over the last 10 us
     - current_ua, logic_na (dvdd)
   * - startup
     - bias and midsupply from a power-on ramp, with the core and the
       subtracter as loads, through a wake and back into sleep
     - 20 us: enable rises at 2 us and falls at 16 us; every node saved
       from 1.6 us, tight tolerances
     - bias_us, vcm_us, vcmx_us, vcm_overshoot_mv, and from the raw file
       (``capwake.stress``) junction_v and the device voltages
   * - stress
     - whole macro, Cx of 0 and 5 pF, at fast_hot
     - 22 us: wake at 2 us, START, 4 us of running, wake falls at 17 us,
       5 us of sleep; every node saved from 1.6 us, tight tolerances
     - vgs_max_v, vgd_max_v, vds_max_v, vgb_max_v, junction_v,
       rail_excess_v (``capwake.stress``)
   * - stability
     - capwake_core (extracted), subtractor, midsupply at the operating
       point; the TIAs and the midsupply with the switches held in phase 1,
       phase 2 and precharge, the subtracter with the core in phase 1
     - .ac to 1 GHz
     - tia_pm_deg, subtractor_pm_deg, midsupply_pm_deg (each the lowest
       over its states and output levels)
   * - core_stability
     - capwake_core alone, extracted by signoff from the drawn GDS
       (``signoff/capwake_core.toml``)
     - .ac to 1 GHz
     - the TIA margins of ``capwake_core.limits.toml``
   * - noise
     - capwake_core with subtractor, midsupply and bias, switches held in
       phase 1
     - .noise, 1 Hz to 1 kHz
     - input_ff_rms (an estimate, section 5)
   * - opamp_gain
     - opamp loaded as in the TIA
     - DC sweep of the output
     - a0_swing_db, a0_mid_db, offset_mv
   * - midsupply_loop
     - midsupply with plate switches and plates
     - transient
     - vcmx_error_mv, vcm_step_mv (stretch, printed only)
   * - phases
     - three level shifters and phase_gen at 2 MHz
     - 9.4 us transient
     - min_gap_ns, pre_hold_ok, sleep_low_ok, phase_ua
   * - core_gap
     - two copies of the core (with and without 10 pF on sense), each with
       sensor, pads, bias mirrors and the subtracter as load, Cx of 0 and
       5 pF
     - 11.9 us transient per Cx
     - gap_mv (row tia_gap), sense_shift_mv (row core_sense_shift),
       vg_excursion_mv
   * - logic
     - sequencer RTL in Icarus
     - self-checking testbench with a reference model
     - failures, reset_unknown
   * - flow (command)
     - sequencer RTL through the stock OpenROAD flow (section 9)
     - synthesis to routing, then timing at each Liberty corner
     - setup_slack_ns, hold_slack_ns, violations, leakage_nw

In run S9 signoff notes one operating point that converged only through
ngspice's transient fallback, after gmin and source stepping had failed:
the powered-down start of midsupply_loop at slow_cold. The bench then
wakes both copies, precharges them and runs 20 periods before it reads the
last, so the fallback only sets the sleep state from which they wake; the
reason that stepping fails on it was not traced. The stability bench
reached every operating point directly once its subtracter loop was read
with the core held in phase 1 (before, with S5 to S7 open, sense had no DC
path and the subtracter's points came from the fallback). Each of its
operating points still opens with a singular-matrix warning and converges
by gmin stepping. The startup bench now starts from a power-on ramp with
the initial conditions at zero and needs no operating point.

2. Settled values
=================

The output settles from power-down and after each step with Rf·Cf, 8.9 us
at its slowest corner (ss, wcs passives, 125 C), behind the faster poles of
the subtracter and its filter. Rather than wait until the tail is gone, each
window ends once the faster poles have died, and
``capwake.measure.settled`` fits the last three 3 us averages with one
exponential and reads its final value:

* the wake base and each transfer step take tau from their own averages,
  which must lie within 0.55 to 1.15 times 8.9 us;
* the two stray windows of the wake run take the tau of its base window,
  because a shift of a few millivolts leaves steps that are mostly
  simulator noise;
* the baseline's two windows take Rf·Cf at tt (7.2 us), since neither the
  offset nor the shift moves enough to give its own;
* a fit that would move the last average by more than 100 mV, a tail that
  does not decay, or a tau out of range is refused, and the run then gives
  no figure, which fails its row.

``make windows`` checks this. It writes copies of the three decks whose
windows are 1.6 to 2 times as long (``benches/windows/make_long.py``), runs
them at every corner where their rows run, and reads every figure a second
time from the same waveform where the CI window would end
(``benches/windows/compare.py``, which reads the CI windows from the
decks). The runs below were made with ``signoff sim`` before the sign-off
run, on the same netlists and settings as it, from long-window copies
written by hand with the same windows that ``make_long.py`` now writes; the
long runs' own figures are not the sign-off's.

.. list-table:: Figures of the long-window runs, and what the CI windows add
   :header-rows: 1
   :widths: 30 70

   * - Runs
     - Largest change from the long window to the CI window
   * - wake, 3 corners, Cx of 0 and 5 pF
     - fs_ratio 2e-5; settle_us 0.07 us; ripple_mvpp 0.001 mV;
       exc_shift_mv 0.12 mV; sense_shift_mv 0.04 mV
   * - transfer, 3 corners at -40 and 125 C
     - sensitivity_mv_pf +0.12 mV/pF; linearity_pct 0.011 points; largest
       point 0.31 mV (slow_cold, 125 C)
   * - baseline, tt, samples 1 to 3
     - offset_mv 0.10 mV; sense_shift_mv 0.10 mV

Read as a plain average over their last 2 us, the CI windows of the
transfer would be off by up to 40 mV, and even the long windows by 1.8 mV
(slow_cold); the baseline's by 1.4 mV.

3. Simulation cost
==================

CI may run on 2 cores with a two-hour limit, so the whole of ``.ci/run``
must fit in 200 CPU-minutes. The first cut's sign-off run took 492
CPU-minutes (run S1) and the CI run of the first cut 514.

In a 40 us wake run at tt with the merged core (a hand run outside the
repository, ngspice's ``rusage``), 84% of ngspice's time was device
evaluation: 237 PSP transistors through OSDI, 3.8 Newton iterations per
time point and a quarter of the points rejected. The cost came down in these steps, each checked
against the figures that it moves:

* ``set xtrtol=7`` (signoff/capwake.toml) undoes ngspice's drop of trtol to
  1 for circuits with XSPICE devices, which had doubled the time points.
* The redrawn phase generator (52 instead of 82 MOS, no latch) cut the
  iterations per microsecond by 38% and removed the "timestep too small"
  stops (``doc/design_notes.rst``, section 1.5).
* The benches simulate the core's extraction with merged fingers: 5.5
  instead of 8.6 CPU-seconds per microsecond at tt (hand runs).
* The windows end before Rf·Cf has gone (section 2): 2,737 us of whole
  macro for wake, transfer and baseline in the sign-off run, against 4,260
  us with the windows of commit e31689e (Cf = 60 pF), which settled by
  themselves.
* The whole-macro decks set reltol 2e-3, vntol 10 uV, abstol 0.1 nA and
  chgtol 0.1 fC (``benches/fixture.inc``), which halves the time points.

The integration settings were checked on hand-run copies of the wake deck
cut at 40 us (vsense = -1, the CI netlists frozen at the time of the check,
run folders outside the repository), against the same run with reltol
1e-4. out is compared as 0.5 us averages from 15 to 40 us:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Settings
     - tt
     - slow_cold
     - fast_hot
   * - gear, reltol 1e-3 (before)
     - 144 s, 0.04 mV
     - 145 s, 0.01 mV
     - 128 s, 0.23 mV
   * - and chgtol 1e-13
     - 102 s, 0.12 mV
     - 74 s, 0.05 mV
     - 80 s, 0.36 mV
   * - reltol 2e-3, vntol 1e-5, abstol 1e-10, chgtol 1e-13 (kept)
     - 81 s, 0.17 mV
     - 63 s, 0.28 mV
     - 63 s, 0.47 mV
   * - reltol 1e-3, vntol 1e-5, abstol 1e-10, chgtol 1e-12
     - stopped at 3.25 us, "timestep too small"
     -
     -
   * - reference, reltol 1e-4
     - 311 s
     - 304 s
     - 300 s

The ripple over the last 2 us moved by 0.016 mV at most. The sleep bench
at fast_hot, which includes the same settings, gives 0.02686 uA and
0.26 nA of logic leakage, as before them.

The same check was repeated on the design of run S9, with run S9's wake
decks at vsense = -1 cut at 40 us and rerun by hand with the kept settings
and with reltol 1e-4 (run folders outside the repository). At tt and
fast_hot the 0.5 us averages of out from 15 to 40 us lie within 1.8 and
1.9 mV of the reference, largest near 18 us and under 0.3 mV by 38 us. At
slow_cold they differ by up to 34 mV near 19 us, a step that appears at
the release of precharge and then decays with Rf·Cf (6.5 mV at 38.5 us).
Its size is that of one charge packet on Cf, halved by the subtracter, so
the two settings appear to differ by one packet at the first clock edge.
At the end of the base window (62 us at slow_cold) that decay leaves about
0.3 mV. The whole slow_cold wake deck at vsense = -1, rerun by hand at
reltol 1e-4 (run X3), gives settle_us 57.63 against 57.13 us in run S9,
ready_margin_us 23.12 against 23.63 us, fs_ratio 0.36105 against 0.36107,
ripple 0.047 against 0.042 mV, exc_shift -0.06 against +0.06 mV and
sense_shift -4.87 against -4.67 mV. The settings stay as they are, since
every figure keeps its margin, but settle_us and ready_margin_us at
slow_cold carry about 0.5 us of this error. Which packet differs was not
traced (``doc/design_notes.rst``, section 2).

The whole of ``.ci/run`` on a clean clone (run S9, section 6) took 148.7
CPU-minutes (8,923 s of user and system time of all its processes, from
``/usr/bin/time``) and 22 minutes of wall time on 8 cores, against the
budget of 200. The table gives each bench's runs, simulated microseconds
of whole macro and minutes from the start to the end of each run
(``python3 -m capwake.cost build/signoff/capwake
build/signoff/capwake_core``). Each ngspice run is one thread, so these
minutes bound each simulation bench's CPU time; the flow runs OpenROAD on
up to two threads, and one flow run took 92 CPU-seconds in 75 s (section
9). The minutes add up to 148.8 against the measured 148.7; the builds,
DRC, LVS and extraction take seconds beside them, and other work shared
the machine for part of the run. Runs S2, S3, S5 and S6 gave 128.3, 131.2,
139.4 and 141.9 CPU-minutes in all. The model's block runs take about 3
seconds of each transfer run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 18 18

   * - Bench
     - Runs
     - Simulated us
     - Minutes
   * - transfer (command: block runs and whole macro)
     - 6
     - 1,146
     - 46.5
   * - baseline
     - 16
     - 899
     - 32.3
   * - wake
     - 6
     - 692
     - 29.5
   * - fault small_miller_capacitor (stability)
     - 3
     - .ac
     - 6.7
   * - stability
     - 3
     - .ac
     - 6.6
   * - flow (command, OpenROAD)
     - 3
     - -
     - 5.6
   * - fault replica_length (midsupply_loop)
     - 3
     - transient
     - 4.7
   * - midsupply_loop
     - 3
     - transient
     - 4.7
   * - core_gap
     - 3
     - transient
     - 3.7
   * - stress (fast_hot, Cx of 0 and 5 pF)
     - 2
     - 44
     - 2.8
   * - model (command: block runs and 42 us of whole macro)
     - 3
     - 126
     - 2.1
   * - phases
     - 3
     - transient
     - 1.6
   * - startup
     - 3
     - transient
     - 0.7
   * - core_stability (capwake_core.toml)
     - 3
     - .ac
     - 0.7
   * - sleep
     - 1
     - 30
     - 0.3
   * - opamp_gain
     - 3
     - DC
     - 0.2
   * - noise
     - 3
     - .noise
     - 0.1
   * - logic, and fault ready_one_cycle_early (logic)
     - 6
     - Icarus
     - 0.0
   * - all benches
     -
     - 2,937
     - 148.8

The stress and startup benches run at tight tolerances (reltol 1e-4,
chgtol 1e-15), because the whole-macro settings step over the
sub-nanosecond spikes that those benches judge. On the stress bench at
fast_hot with Cx = 0 (run S9's deck rerun by hand with trtol 1 in place of
xtrtol 7, outside the repository) no figure moved by more than 2.3 mV, and
the worst, Vgd, read 3.6974 against 3.6951 V. The stability bench grew
from 4.4 to 6.6 minutes because the midsupply's loops are now read in
three states.

On a 2-core machine the same run needs about 75 minutes of wall time plus
the builds, inside the two-hour limit. signoff runs the logic command once
for each corner although it has no_corners; each run now logs into its own
folder, because three runs that shared one log file made one of them fail
in run S2 (section 6).

4. Crossed corners
==================

The locked corners move process, supply, temperature and passives
together. ``make crossings`` runs each block's shortest bench once at the
crossings that the specification's ranges allow (``benches/crossings/``),
outside CI. The whole-macro benches are not run there. Results, from
``signoff sim`` runs of the second cut with the class-AB TIA (the
midsupply, startup and phases runs date from before that change, which
does not touch those blocks):

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - a0_swing / a0_mid (dB)
     - tia / sub / mid margin (deg)
     - gap_mv (2.8)
     - core sense_shift_mv (7.5)
     - vcmx_error_mv (1) / vcm_step_mv
     - vcm_us (no row)
     - min_gap_ns (3)
   * - ss, 125 C, 3.6 V
     - 74.1 / 88.3
     - 85.4 / 79.4 / 67.6
     - 2.98 (miss)
     - -8.95 (miss)
     - 0.10 / 11.3
     - 7.79
     - 5.49
   * - ff, -40 C, 3.0 V
     - 84.9 / 89.3
     - 82.9 / 74.6 / 65.3
     - 1.24
     - -3.66
     - 0.25 / 11.2
     - 4.25
     - 2.35 (miss)
   * - ss, -40 C, 3.0 V, bcs passives
     - 84.6 / 89.3
     - 88.2 / 73.3 / 65.6
     - 1.30
     - -3.59
     - 0.26 / 10.5
     - 5.26
     - 2.90 (miss)
   * - ff, 125 C, 3.6 V, wcs passives
     - 73.9 / 87.6
     - 82.3 / 80.7 / 67.2
     - 2.85 (miss)
     - -9.09 (miss)
     - 0.34 / 12.0
     - 7.65
     - 4.46
   * - sf, -40 C, 3.0 V
     - 84.9 / 89.7
     - 92.0 / 80.5 / 66.7
     - 1.37
     - -4.17
     - 0.27 / 10.5
     - 5.21
     - 2.99 (miss)
   * - fs, -40 C, 3.0 V
     - 84.9 / 89.6
     - 90.4 / 81.4 / 66.7
     - 1.40
     - -4.28
     - 0.27 / 10.6
     - 5.12
     - 2.88 (miss)

The limits are those of ``signoff/capwake.toml`` (in brackets). The
startup row's bias_us was 0.074 to 0.083 us against 10 us everywhere;
vcm_us, the time for vcm to settle, has no row and stays inside the 10 us of
START. The precharge and sleep flags of the phases bench held at every
crossing.

After the repairs of review findings 21 to 23 (rated gate lengths, the
redrawn clock cells, the sleep parks of the core), the phases and core_gap
benches were rerun at the crossings with ``signoff sim`` on commit
df92a53 (run X1, outside CI). The other blocks' benches were not rerun.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - min_gap_ns (3)
     - gap_mv (2.8)
     - core sense_shift_mv (7.5)
   * - ss, 125 C, 3.6 V
     - 7.83
     - 2.96 (miss)
     - -8.29 (miss)
   * - ff, -40 C, 3.0 V
     - 3.64
     - not run
     - not run
   * - ss, -40 C, 3.0 V, bcs passives
     - 4.40
     - not run
     - not run
   * - ff, 125 C, 3.6 V, wcs passives
     - 6.66
     - 2.85 (miss)
     - -8.37 (miss)
   * - sf, -40 C, 3.0 V
     - 4.54
     - not run
     - not run
   * - fs, -40 C, 3.0 V
     - 4.63
     - not run
     - not run

Every phase gap is now met at every crossing, with the precharge and sleep
flags held, so the four phase_gap rows left ``signoff/pending``. Two
misses stand there under keys of the project's own
(``crossings:ROW:CORNER``), with the figures of run X1:

* tia_gap (2.96 and 2.85 mV against 2.8 mV) and core_sense_shift (-8.29 and
  -8.37 mV against 7.5 mV) at ss, 125 C, 3.6 V and at ff with wcs passives,
  125 C, 3.6 V. Both rows are the project's halves of the 15 mV stray_sense
  budget; 3.6 V makes the largest packets and the fastest output ramps at
  the lowest GBW. The whole macro was not run there.

5. Estimates
============

ngspice has no periodic noise analysis and its devices are silent in a
transient. The noise figure is therefore a .noise estimate with the switches
held in phase 1, referred to the input through the ideal sensitivity
0.5*Rf*f*vdd. It does not include noise folded by the sampling.

6. Runs
=======

* S1: the first whole ``signoff run signoff/capwake.toml`` of the first
  cut (Cf = 30 pF, schematic netlists), 492 CPU-minutes.
* S2: ``.ci/run`` on a clean clone of commit 18a1008 (second cut, class-AB
  TIA, core extracted), with an empty HOME. Every row of the
  specification that is built gave a figure at every corner and sample.
  It ended in SIGNOFF FAIL for capwake: the rows of the model and the flow
  are not built (pending), and the logic command failed in one of its three
  runs on a log file that they shared. ``signoff/capwake_core.toml`` ended
  in SIGNOFF PASS.
* S3: ``.ci/run`` on a clean clone of commit 1e9ecd1, which gives the
  logic command a log of its own, with an empty HOME: exit 0, SIGNOFF OPEN
  for capwake (only the pending model and flow rows fail) and SIGNOFF PASS
  for capwake_core, 131.2 CPU-minutes. Every figure of ``values.csv`` equals
  S2's; the logic rows now have all three runs.
* S4: ``.ci/run`` on a clean clone of commit 689a4b0 (the review's
  mends: comments, documents, tests of ``capwake/netlist.py``), with an
  empty HOME: exit 0, the same last lines as S3, 133.6 CPU-minutes
  (8,013 s of user and system time); every figure of ``values.csv`` equals
  S3's.
* S5: ``.ci/run`` on a clean clone of commit f4760f1 (the model with its
  block runs, the transfer and model command benches, the flow, the
  replica and logic faults), with an empty HOME: exit 0, SIGNOFF PASS for
  capwake (spec 32 of 32, goals, faults 3 of 3) and for capwake_core,
  139.4 CPU-minutes (8,364 s), 21 minutes of wall time on 8 cores. Every
  figure that S4 had equals S4's.
* S6: ``.ci/run`` on a clean clone of commit 960c618, whose sequencer
  sleeps at once when wake falls (``doc/design_notes.rst``, section 1.1),
  with an empty HOME: exit 0, last line SIGNOFF PASS capwake_core: 5
  passed; not applicable: lock, lef, rebuilt, goals, the line before it
  SIGNOFF PASS for capwake; 141.9 CPU-minutes (8,515 s of user and system
  time), 21 minutes of wall time on 8 cores; 75 tests passed. Against S5
  only the sequencer's figures moved (setup slack 248.80 to 249.42 ns, hold
  slack 0.120 to 0.100 ns, leakage 88.7 to 87.0 nW) and the sleep currents
  (0.02686 to 0.02684 uA in the sleep bench, the model's mean current by
  0.2 nA at most). The README, the datasheet and sections 3 and 7 to 9 use
  S6.
* S7: ``.ci/run`` on a clean clone of commit 1d759d2 (the block runs'
  device copy rewritten without a change to the decks it writes, the plots
  target, documents), with an empty HOME: exit 0, SIGNOFF PASS for capwake
  and for capwake_core, 130.3 CPU-minutes (7,818 s), 19 minutes of wall
  time on 8 cores; 75 tests passed; every figure of ``values.csv`` equals
  S6's.
* S8: ``.ci/run`` on a clean clone of commit f397768 (the review's mends:
  the model's reference-leg term, a test of its sequencer timing against
  the RTL, documents), with an empty HOME: exit 0, SIGNOFF PASS for capwake
  and for capwake_core, 140.6 CPU-minutes (8,437 s), 21 minutes of wall
  time on 8 cores; 77 tests passed; every figure of ``values.csv`` equals
  S7's.
* S9: ``.ci/run`` on a clean clone of commit e756ad1 (the repairs of review
  findings 21 to 23 and 25 and 26: junctions parked at every edge of
  enable, rated gate lengths, the redrawn clock cells, MIM units and MOS
  decoupling, the subtracter's doubled R1 and R2, the stress bench and the
  startup bench's junction rows), with an empty HOME and CI=true: exit 0,
  SIGNOFF PASS for capwake (spec 39 of 39, goals, faults 3 of 3) and for
  capwake_core (pex, LVS, DRC, spec, fault); 148.7 CPU-minutes (8,923 s),
  22 minutes of wall time on 8 cores; 108 tests passed. The README, the
  datasheet and sections 3 and 7 use S9. The commits after e756ad1 change
  documents, the plots and the value parser of ``capwake/devices.py``
  (its tests ran).
* X1: the phases bench at the six crossed corners and core_gap at the two
  crossed corners of 3.6 V and 125 C, ``signoff sim`` with
  ``benches/crossings/crossings.toml`` on commit df92a53 (section 4).
* X2: the model bench at tt on a copy of commit df92a53 with
  ``tests/faults/replica_length.patch`` applied, ``signoff sim`` outside CI
  (section 10).
* X3: run S9's slow_cold wake deck at vsense = -1 rerun by hand with
  reltol 1e-4 in place of the whole-macro settings, outside the repository
  (section 3).

7. Model
========

``capwake/model.py`` writes out as the design equation at the design
values, plus one line for each term that moves it at a corner: the spread
of Rf, Cs at the corner, the vcmx error, the offset difference of the two
TIAs, their finite gain (as the opamp's input error over its output
swing), the tracking term, the gain of the reference leg against the
inverting one, and the subtracter's offset. The ripple, the
settling from precharge through Rf·Cf and R2·C2, and the .noise estimate
are separate functions of the same parameters. ``tests/test_model.py``
holds known answers for each term (396 mV/pF at 3.3 V, 1.8 mV of out for
each mV of vcmx error at 5 pF, the sign of each offset) and fails on
garbled or missing parameters.

The parameters come from block runs at the corner of the bench that needs
them (``capwake/bench.py``), through the header and netlist that signoff
gives the command, so every block is the one that the sign-off run
simulates:

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Run
     - Circuit
     - Parameters
   * - passives
     - Rf of each TIA, Cf, Cs and the subtracter's R1, R2, C2 and tap
       capacitor, copied device by device from the netlist (the extracted
       core, the subtracter's schematic)
     - resistance from a DC sweep of +-1.4 V across each resistor,
       capacitance at 1 MHz
   * - opamp
     - the TIA opamp (schematic) loaded with Rf, Cf and R1, DC loop
       through a 1 GH inductor
     - input error over the output swing, GBW as gain times frequency at
       100 kHz
   * - held
     - bias, midsupply, the extracted core and the subtracter, switches
       held in phase 1, Cx = Cs, as in the noise bench
     - vcm, vcmx, the TIA offsets, the subtracter's offset, output noise
       from 1 Hz to 1 kHz
   * - current (model bench only)
     - whole macro: wake at 2 us, START, running at Cx = Cs from about
       12.75 us, asleep from 18 us, 42 us in all
     - avdd current in START (8 to 12 us), running (16 to 18 us) and
       asleep (32 to 42 us)

The transfer bench runs the three block runs, then the five-point
whole-macro transfer, and prints the model's out at the same five points
beside the transistors' and their largest difference (model_agreement_mv).
The model bench runs the block runs and the current run, and prints the
model's figures and the mean avdd current at a 1% duty cycle of 10 ms:
sync and START as measured, running until 100 us, asleep for the rest.

The model agreed with the transistor transfer within the figures below
(model_agreement_mv, limit 20 mV) in run S9:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - -40 C
     - 125 C
     - Largest difference at
   * - tt
     - 2.46 mV
     - 2.09 mV
     - Cx = 0
   * - slow_cold
     - 2.24 mV
     - 1.79 mV
     - Cx = 0
   * - fast_hot
     - 2.21 mV
     - 2.02 mV
     - Cx = 0

At every run the model's out at Cx = 0 lies 1.8 to 2.5 mV below the
transistors', and at the other points within 1.2 mV, so the model's
sensitivity is 0.05 to 0.14% high (``doc/design_notes.rst``, section 1.8).

8. Long records on the model
============================

``make records`` (outside CI) runs the model bench at the three corners
and passes a 1 kHz sensor, Cx = 2.5 + 2.5 sin(2 pi 1 kHz t) pF for four
cycles, and 1 pF steps from 0 to 5 pF held for 1 ms each, through the model
with a 0.25 us step (``capwake/records.py``). The noise of the .noise
estimate enters as white noise ahead of the two poles. The sine is fitted
over its last three cycles with its second and third harmonics, and each
step's settled value is the mean of its last 100 us. The figures below
come from ``make records`` at commit f4760f1 (corner supplies, so the sine's
gain error holds the spread of Rf and the supply of each corner against
0.99 V at 3.3 V). The same records from the model parameters of run S9
(``python3 -m capwake.records build/signoff/capwake/spec/model``) are
identical but for the noise about the fit, 91.6, 74.8 and 114.5 uV rms,
which follows the .noise estimate of that run's held block run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 3.3 V
     - slow_cold, 3.0 V
     - fast_hot, 3.6 V
   * - Sine amplitude (mV)
     - 993.5
     - 982.5
     - 997.4
   * - Sine gain against 0.5·Rf·f·vdd·2.5 pF at design Rf (%)
     - +0.36
     - +9.16
     - -7.65
   * - Sine lag (degrees)
     - 3.74
     - 4.48
     - 3.10
   * - Second and third harmonic (dB)
     - -65.5
     - -67.0
     - -63.4
   * - Noise about the fit (uV rms)
     - 90.5
     - 73.9
     - 113.2
   * - Steps: end-point sensitivity (mV/pF)
     - 397.9
     - 393.7
     - 399.3
   * - Steps: linearity (% of 1.98 V)
     - 0.054
     - 0.045
     - 0.069
   * - Steps: settling to 1 mV (us)
     - 48.8
     - 58.0
     - 40.3

Every figure is within its limit where one applies. The lag is that of the
two poles (Rf·Cf and R2·C2), 10.4 us at tt. The noise about the fit
follows the .noise density over the bandwidth of the two poles, which the
1 kHz band of the noise row does not cover; the harmonics come from the
tracking term, which grows with Cx.

9. Sequencer flow
=================

``flow/run.py`` takes ``rtl/sequencer.sv`` through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 (``flow/config.mk``, CORNERS =
slow fast, clock 500 ns, 5% derate in ``flow/constraint.sdc``), and then
times the routed design in one OpenROAD session per corner with only that
corner's Liberty loaded, on the flow's final database and its nominal-RC
SPEF. The violations are the detailed router's DRC errors and antenna
nets. The flow's own ``make lvs`` is not used: as installed here the
platform names no LVS deck, so it compares nothing and exits 0. The flow
is the ``flow`` command bench, which signoff runs once for each corner
although it has no_corners; each run builds in its own folder.

The figures of run S6 are listed below. The worst setup path is the half
cycle into the clock-gate latch. The worst hold check is the run register
into that latch at the fast corner (0.100 ns), and the removal of the
synchroniser's reset at the count registers follows with 0.19 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Slow and fast
     - Row
   * - setup_slack_ns
     - 0 or more
     - 249.42
     - flow_setup
   * - hold_slack_ns
     - 0 or more
     - 0.100
     - flow_hold
   * - violations
     - 0
     - 0
     - flow_routing
   * - leakage_nw (slow Liberty, 125 C)
     - printed only
     - 87.0
     - logic_leakage

One run of the flow took 92 CPU-seconds and 75 s of wall time (a
``/usr/bin/time`` run of ``make -s flow`` with an empty HOME, with the
RTL of commit f4760f1, before the reset change); the routed
design of run S6 holds 96 standard cells on a 141.1 by 147.4 um die.

10. Planted faults
==================

Each fault is a patch that signoff applies to a copy of the project before
it rebuilds and reruns one row.

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Patch
     - Slip
     - Row that catches it
   * - small_miller_capacitor
     - subtracter's Cc typed 4 um instead of 40 um
     - stability_subtractor (-2.1 to 4.9 degrees in run S9)
   * - replica_length
     - vcmx driver's replica NMOS drawn 2 um long, its output device 1 um;
       moves the model's vcmx term, and with it the model's offset at
       Cx = Cs from -0.40 mV (run S9) to -31.6 mV (run X2) and its
       sensitivity from 397.9 to 391.7 mV/pF at tt
     - vcmx_error (24.5 to 27.8 mV over the corners in run S9)
   * - cf_row_typo (``signoff/capwake_core.toml``)
     - the second row of the Cf array typed BAABAAAB instead of BAABBAAB,
       so one unit of TIA2's Cf is wired to TIA1
     - LVS of the drawn core
   * - ready_one_cycle_early
     - the SETTLE state compares the count with READY_CYCLE - 1
     - logic_bench (6 failed checks)
