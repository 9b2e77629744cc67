.. ----------------------------------------------------------------------------
.. datasheet.rst    Datasheet of the capwake readout macro
.. ----------------------------------------------------------------------------

=================
capwake datasheet
=================

1. Design
=========

capwake reads a single-ended capacitive pressure sensor on a tyre-pressure
chip and sleeps between reads. It is built from the sg13_hv devices of IHP
SG13G2 and converts the sensor capacitance Cx into a voltage on out with a
stray-immune symmetrical charge-transfer converter.

The sensor and an on-chip reference Cs of 2.5 pF share the sense node. Their
driven plates (exc and ref) are switched in antiphase between a rail and
vcmx, a class-AB copy of Vdd/2, so every half period puts (Cx - Cs)·Vdd/2 of
charge on the sense node. In phase 1 the sense node is connected to the
virtual ground of TIA1, in phase 2 to that of TIA2. Each TIA averages its
packets in Rf = 120 kOhm with Cf = 60 pF across it, and the two outputs move
by equal amounts in opposite directions. A resistive subtracter of gain 0.5
takes their difference, refers it to vcm and adds a second filter pole.
Strays on the sense plate always sit at a virtual ground, and strays on exc
are charged from avdd or vcmx rather than through a TIA, so neither enters
the charge packets to first order.

::

    out = Vcm + 0.5 · Rf · f · Vdd · (Cx - Cs)        396 mV/pF at 3.3 V and 2 MHz

The converter follows "A 2.5 mW 370 mV/pF high linearity stray-immune
symmetrical readout circuit for capacitive sensors" (Journal of
Semiconductors 33(6), 2012), sections 2 and 3. A sequencer in the 1.2 V
domain wakes the macro, precharges the filter nodes to Vdd/2, starts the
phase clock and raises ready once out has settled (section 5).

The block diagram below shows the cells and the signals between them.

::

            dvdd (1.2 V)                          avdd (3.0 to 3.6 V)
 sequencer ---------+                  +--------------------------------------+
 (rtl/)   clk_run --+--> level_shifter --> phase_gen --> p1 p1d p2 p2d (+ complements)
          enable  --+--> level_shifter --> en/enb  (every analog cell)
          precharge +--> level_shifter --> pre/preb (Cf and C2 shorts, phases parked in p2)

 ibias (10 uA) --> bias --> ib_tia1 ib_tia2 ib_sub ib_mid
                  midsupply --> vcm (quiet Vdd/2)   vcmx (plate driver, class AB)

          exc o--S1 avdd / S2 vcmx        +-- S5 --> TIA1 (opamp, Rf || Cf) --> out1 --+
   sensor  Cx                 sense o-----+                                             +--> subtractor --> out
          ref --S3 vss  / S4 vcmx --Cs----+-- S6 --> TIA2 (opamp, Rf || Cf) --> out2 --+       (gain 0.5, 5 pF load)
                                          +-- S7 --> vcm (precharge only)

The macro contains the cells below. Only capwake_core is drawn. The other
leaf cells are simulated from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Cell
     - Form
     - Contents
   * - opamp
     - xschem
     - Two-stage Miller amplifier with PMOS input pair, class-AB output
       stage and power-down
   * - cmos_switch
     - xschem
     - Transmission gate with half-size dummies on both sides
   * - capwake_core
     - SPICE, drawn
     - TIA1 and TIA2 with Rf, Cf and precharge switches, S1 to S7, Cs,
       and NMOS parks that hold ref, sense and exc at vss in sleep
   * - subtractor
     - xschem
     - Two-stage Miller amplifier, R1 = 800 kOhm, R2 = 400 kOhm,
       C2 = 8 pF, reference leg filtered to vss
   * - midsupply
     - xschem
     - rhigh divider, vcm buffer, class-AB vcmx follower with replica trim,
       decoupled by MOS capacitors and MIM
   * - bias
     - xschem
     - Series switch at ibias, cascoded mirror to four branches with a
       clamp on every stack node, 0.5 pF holds on the TIA gate lines
   * - phase_gen
     - xschem
     - Four-phase non-overlap generator and switch drivers
   * - level_shifter
     - xschem
     - Shifter from dvdd to avdd
   * - capwake
     - SPICE
     - Top level
   * - sequencer
     - SystemVerilog
     - Wake synchroniser, state counter and glitch-free clock gate

2. Pins
=======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 58

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd
     - supply
     -
     - Analog supply
   * - dvdd
     - supply
     -
     - Supply of the level-shifter inputs
   * - vss
     - ground
     -
     - Ground and substrate
   * - ibias
     - input
     -
     - Bias current, sunk into the macro
   * - clk_run
     - input
     - dvdd
     - Gated 2 MHz clock from the sequencer
   * - enable
     - input
     - dvdd
     - Powers every path when high
   * - precharge
     - input
     - dvdd
     - When high, shorts Cf and C2, holds both plates on vcmx, opens S5
       and S6 and parks sense on vcm through S7
   * - exc
     - output
     - avdd
     - Driven plate of the sensor
   * - sense
     - inout
     - avdd
     - Sense plate of the sensor, held at a virtual ground
   * - out
     - output
     - avdd
     - Readout voltage (section 1)

The sequencer sits beside the macro in the 1.2 V domain and has the ports
below in addition to the three inputs of the macro that it drives.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 2 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - wake
     - input
     - Starts a read while high, returns the macro to sleep when low
   * - ready
     - output
     - Asserted once out has settled, until wake falls

3. Operating conditions
=======================

The macro is specified for the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Parameter
     - Value
     - Note
   * - avdd
     - 3.0 to 3.6 V
     - 3.3 V typical
   * - dvdd
     - 1.08 to 1.32 V
     - 1.2 V typical. dvdd must be within its range before avdd rises,
       and while avdd is up. With avdd up and dvdd absent the level
       shifters come up high, so the macro runs in precharge and draws
       milliamperes from avdd until dvdd rises.
   * - Temperature
     - -40 to 125 C
     -
   * - Clock (clk)
     - 2 MHz
     - The phase clock runs at the same rate
   * - Bias current into ibias
     - 10 uA
     - From a current source outside the macro (see below)
   * - Load on out
     - 5 pF
     -
   * - Sensor Cx
     - 0 to 5 pF
     - Cx = 2.5 pF + 2.5 pF/V·vsense in the testbenches
   * - Pad capacitance on exc and sense
     - 2 pF each
     - As in the testbenches

The 10 uA reference is not part of the macro. A series switch at ibias
opens in sleep, so the source's output device then carries no current, but
the source's own reference branch does. A chip must therefore power its
reference down in sleep, and the sleep current of section 4.4 does not
include that branch.

The kit's process specification (sections 2.4 and 2.5) rates sg13_hv gates
at 3.3 V at 27 C, for gate lengths of 0.6 um (NMOS) and 0.5 um (PMOS) or
more. Every sg13_hv device of the macro is drawn at least that long.
Section 4.8 gives the voltages across the devices for the wake that was
run, and the uses that exceed them. Operation at 3.6 V, which the supply
range above requires, is above that 3.3 V rating.

Every figure of section 4 is judged at the three corners below, unless its
table says otherwise. The transfer runs each process corner at 3.3 V and at
both ends of the temperature range instead.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 18 22

   * - Corner
     - MOS
     - avdd
     - dvdd
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 125 C
     - bcs

4. Electrical characteristics
=============================

Every figure comes from run S9, ``.ci/run`` on a clean clone of commit
e756ad1 with an empty HOME (``doc/verification.rst``, section 6), whose
sign-off ends in SIGNOFF PASS for capwake and for capwake_core, unless its
table names another run. The model's figures come from the transfer and
model benches of the same run. Limits are those of the specification.
Every plot is drawn by ``make plots`` from run S9 and the layout. A pair of values
in one cell is given as Cx = 0 / Cx = 5 pF, or as -40 C / 125 C for the
transfer.

The Source column of each table names what was simulated, as below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Circuit
   * - extracted core
     - The whole macro, with capwake_core from its Magic extraction and the
       other blocks from their schematics with estimated wire loads
   * - schematic
     - A block testbench on schematics, with capwake_core from its
       extraction where the testbench contains it
   * - model
     - ``capwake/model.py`` with its parameters from block runs at the
       corner (section 7)

4.1 Transfer
------------

The transfer at 3.3 V is measured with Cx stepped through five points. The
end-point line through 0 and 5 pF gives the sensitivity, and the largest
distance from that line gives the linearity.

.. list-table:: Transfer at 3.3 V, run S9, -40 C / 125 C
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Sensitivity (mV/pF)
     - 290 to 500
     - 393.3 / 406.1
     - 432.7 / 446.9
     - 354.0 / 365.6
     - extracted core
   * - Sensitivity, stretch window (mV/pF)
     - 356.4 to 435.6
     - met / met
     - met / missed
     - missed / met
     - extracted core
   * - Linearity (% of 1.98 V)
     - 1
     - 0.073 / 0.092
     - 0.085 / 0.119
     - 0.065 / 0.087
     - extracted core
   * - out at Cx = 0 (V)
     -
     - 0.665 / 0.633
     - 0.459 / 0.419
     - 0.852 / 0.825
     - extracted core
   * - out at Cx = 2.5 pF (V)
     -
     - 1.647 / 1.646
     - 1.539 / 1.534
     - 1.736 / 1.738
     - extracted core
   * - out at Cx = 5 pF (V)
     -
     - 2.632 / 2.664
     - 2.622 / 2.654
     - 2.622 / 2.653
     - extracted core

The spread of the sensitivity follows Rf (rppd), and the shift of out at
2.5 pF follows Cs (cap_cmim), whose corner the sensor does not share. The
stretch window of 396 mV/pF within 10% is narrower than the rppd spread and
needs a trimmed mode.

.. image:: transfer.png

.. image:: linearity.png

4.2 Wake, settling and ripple
-----------------------------

Each wake run starts from power-down, wakes the macro and reads out at a
fixed Cx. Settling is counted from the rise of wake until out stays within
10 mV of its final value.

.. list-table:: Wake at each corner's own supply, run S9, Cx = 0 / Cx = 5 pF
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - (out - avdd/2)/(avdd·vsense) (V/V)
     - 0.22 to 0.379
     - 0.3016 / 0.3007
     - 0.3611 / 0.2945
     - 0.2497 / 0.3041
     - extracted core
   * - Settling time (us)
     - 100
     - 49.4 / 49.5
     - 57.1 / 56.0
     - 42.3 / 43.6
     - extracted core
   * - Ready time (us)
     - 100
     - 81.25 / 81.25
     - 80.75 / 81.25
     - 81.25 / 81.25
     - extracted core
   * - Ready less settling time (us)
     - 0 or more
     - 31.8 / 31.8
     - 23.6 / 25.3
     - 39.0 / 37.6
     - extracted core
   * - Ripple on out (mV pk-pk)
     - 5
     - 0.070 / 0.066
     - 0.042 / 0.039
     - 0.136 / 0.154
     - extracted core

4.3 Strays and baseline
-----------------------

The stray shifts are read from the same wake runs. Once out has settled,
10 pF is added from exc to ground, and then 10 pF from sense to ground. The
baseline is out - avdd/2 at Cx = Cs over 16 fixed-seed mismatch samples at
tt, and the same samples are rerun with 10 pF on sense.

.. list-table:: Strays and baseline, run S9
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Shift for 10 pF on exc (mV), Cx = 0 / 5 pF
     - -15 to 15
     - 0.043 / -0.661
     - 0.062 / -4.06
     - 0.080 / -0.680
     - extracted core
   * - Shift for 10 pF on sense (mV), Cx = 0 / 5 pF
     - -15 to 15
     - -5.68 / 3.96
     - -4.67 / 3.38
     - -7.21 / 5.34
     - extracted core
   * - Baseline at Cx = Cs (mV), 16 samples
     - -50 to 50
     - -8.6 to 3.0
     - not run
     - not run
     - extracted core
   * - Shift for 10 pF on sense at Cx = Cs (mV), 16 samples
     - -15 to 15
     - -2.32 to 2.92
     - not run
     - not run
     - extracted core
   * - Worst sense shift plus worst mismatch shift (mV)
     - 15
     - 10.1
     -
     -
     - extracted core

.. image:: strays.png

The exc-stray shift at slow_cold with Cx = 5 pF, -4.06 mV, is larger than
at the other corners (-0.18 mV there in run S6). S2 at its rated gate
length has 1.30 kOhm at vcmx and up to 1.85 kOhm on the way there at
slow_cold, so with 10 pF on exc the plate has only about seven time
constants of its window to settle. That cause is expected from the
switch's resistance and was not confirmed by a separate run.

The baseline row is judged at tt. At the process corners the output at
Cx = 2.5 pF sits further from avdd/2, because Cs is a MIM that follows the
cap_cmim corner (plus or minus 10%) while the sensor's base does not. The
table gives out - avdd/2 at Cx = 2.5 pF from the transfer runs at 3.3 V,
without mismatch and untrimmed.

.. list-table:: Untrimmed output at Cx = 2.5 pF, run S9
   :header-rows: 1
   :widths: 28 24 24 24

   * - Temperature
     - tt
     - slow_cold (cap wcs)
     - fast_hot (cap bcs)
   * - -40 C (mV)
     - -2.7
     - -111.2
     - +85.7
   * - 125 C (mV)
     - -3.7
     - -115.6
     - +87.7

4.4 Power and sleep current
---------------------------

Active power is the mean power from avdd once out has settled, including the
bias current. Sleep current is the mean avdd current in power-down from a
transient. The testbench's bias source stays on, but its output device
carries nothing once the ibias switch opens, and its reference branch runs
from a supply of its own, outside the macro (section 3).

.. list-table:: Power and sleep current, run S9
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Active power (mW), Cx = 0 / 5 pF
     - 3.2 at tt
     - 2.04 / 2.06
     - 1.82 / 1.83
     - 2.28 / 2.31
     - extracted core
   * - Sleep current from avdd (uA)
     - 1 at fast_hot
     - not run
     - not run
     - 0.022
     - extracted core
   * - Sleep current from dvdd (nA)
     -
     - not run
     - not run
     - 0.045
     - extracted core

The active power is judged at tt alone. The other corners print it from the
same runs.

4.5 Noise
---------

ngspice has no periodic noise analysis, so the noise is an estimate. The
noise testbench holds the switches in phase 1, integrates the output noise
of a .noise analysis over 1 kHz and refers it to the input through the ideal
sensitivity. Noise folded by the sampling is not included.

.. list-table:: Input-referred noise in 1 kHz
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Run
     - Limit (stretch)
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Noise row, run S9 (fF rms)
     - 10
     - 0.052
     - 0.051
     - 0.053
     - schematic
   * - Model bench, run S9 (fF rms)
     -
     - 0.051
     - 0.047
     - 0.058
     - model

4.6 Stability and start-up
--------------------------

Each loop is judged at its active operating point with the switches held in
one state. A TIA and the midsupply are judged in phase 1, in phase 2 and in
precharge, with 15 pF of sensor and stray on sense, and their lowest margin
is given. The subtracter is judged with the core held in phase 1. The bias
start-up includes the 0.5 pF that holds each TIA gate line.

.. list-table:: Phase margins and bias start-up, run S9
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - TIA phase margin (degrees)
     - 55
     - 92.8
     - 102.3
     - 79.5
     - schematic
   * - Subtracter phase margin (degrees)
     - 55
     - 78.5
     - 86.6
     - 68.2
     - schematic
   * - Midsupply phase margin (degrees)
     - 55
     - 72.3
     - 71.8
     - 74.4
     - schematic
   * - Bias start-up from enable (us)
     - 10
     - 0.57
     - 0.70
     - 0.33
     - schematic

The TIA margins are taken on the extracted core.

4.7 Model agreement
-------------------

The model is held to the transistors on the five-point transfer at 3.3 V,
whose bench runs the model's block runs first at the same corner and
temperature. Its settling and ripple are given beside the wake bench's,
from the model bench at each corner's own supply.

.. list-table:: Model against transistors
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Run
   * - Largest difference on the transfer at 3.3 V (mV), -40 C / 125 C
     - 20
     - 2.46 / 2.09
     - 2.24 / 1.79
     - 2.21 / 2.02
     - model and extracted core
   * - Settling time, worse of Cx = 0 and 5 pF (us)
     -
     - 48.5 / 49.5
     - 56.6 / 57.1
     - 42.6 / 43.6
     - model / extracted core
   * - Ripple, worse of Cx = 0 and 5 pF (mV pk-pk)
     -
     - 0.053 / 0.070
     - 0.034 / 0.042
     - 0.103 / 0.154
     - model / extracted core

4.8 Device voltages and junctions
---------------------------------

The whole-macro device and junction rows were run at fast_hot by the
stress testbench, which raises wake 0.5 us after a power-on ramp from zero,
with the logic inputs driven through 1 kOhm and 1 ns edges, runs the macro
for 4 us, drops wake in phase 1 and holds 5 us of sleep, at Cx of 0 and
5 pF. It takes every MOS terminal from the waveform saved at tight
tolerances from 1.6 us, after the supply ramp. Within that window no MOS
sees more than avdd + 0.1 V between any two of its terminals, and no
source, drain or well junction is forward-biased by more than 0.3 V. The
startup testbench takes the bias and the midsupply with their loads through
a wake and back into sleep at every corner, saved over the same window.
signoff checks no voltages across devices, so these rows are the project's
own.

.. list-table:: Device voltages and junction bias, run S9
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - Largest Vgs, Vgd, Vds or Vgb of any MOS, whole macro, a wake
       after power-on (V)
     - avdd + 0.1 (3.7 at fast_hot)
     - fails with kit logic cells on the inputs
     - fails at the midsupply's divider switch, and with kit logic cells
       on the inputs
     - 3.695 (Vgd), Cx = 0 and 5 pF
     - extracted core
   * - Largest junction forward bias, whole macro, a wake after
       power-on (V)
     - 0.3
     - not run
     - not run
     - 0.154
     - extracted core
   * - Largest junction forward bias, bias and midsupply, after the
       supply ramp (V)
     - 0.3
     - 0.106
     - 0.134
     - 0.072
     - schematic, core extracted
   * - vcm overshoot after the rise of enable (mV)
     - 50
     - 7.6
     - 5.5
     - 0.0
     - schematic, core extracted
   * - Largest excursion of a MOS terminal beyond the rails, whole
       macro, a wake after power-on (V)
     -
     - not run
     - not run
     - 0.154
     - extracted core

The margin of the device rows is thin. The worst devices are the latch
PMOS of the level shifters, whose latch node xb dips about 94 mV below vss
as the input NMOS releases it on a fast input edge. The worst junction is
the drain of the midsupply's divider switch, whose node rises about
0.15 V above avdd as the switch opens at the fall of enable. Against the
same run with trtol 1 in place of the whole-macro setting, no figure moves
by more than 3 mV.

These rows do not hold for every use of the macro. After a sleep of tens
of milliseconds at 125 C, leakage has lifted out1 and the TIA1 input close
to avdd (out2 stays near vss, because its leg goes to vcm), and the rise of
enable kicks them above it, so the device row fails and the junction bias
exceeds the figure given. At ss with wcs passives, 3.6 V and 125 C, outside
the corners of section 3, out1 is kicked further and the junction row fails
as well. With kit logic cells driving the inputs, whose edges are faster
than 1 kOhm and 1 ns, the device row fails at each of the three corners,
also for a wake soon after power-on. At slow_cold the midsupply's divider
switch sees more than avdd + 0.1 V at the fall of enable even with the
testbench's drive. On the supply ramp itself, which neither testbench
saves, the midsupply's vcm-well diodes are forward-biased by more than the
junction rows allow.

5. Wake sequence
================

The sequencer counts the 2 MHz clock. Wake passes a synchroniser of two
clock edges, and on the next edge the sequencer leaves SLEEP, enables every
path and precharges the filter nodes to Vdd/2. After START it releases
precharge and starts clk_run, and 160 cycles after START began it asserts
ready. When wake falls the sequencer clears its
synchroniser, and with it every state and output register, at once, so the
macro returns to SLEEP from any state without waiting for a clock edge. Every output is registered from the next state, so none of
them glitches, and the clock is gated in the 1.2 V domain, so nothing on
avdd toggles in sleep.

The states and their outputs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 14 16 14

   * - State
     - Length
     - enable
     - precharge
     - clk_run
     - ready
   * - SLEEP
     - until wake is synchronised
     - 0
     - 0
     - stopped low
     - 0
   * - START
     - 20 cycles (10 us)
     - 1
     - 1
     - stopped low
     - 0
   * - SETTLE
     - until 160 cycles after START began (80 us)
     - 1
     - 0
     - running
     - 0
   * - READY
     - while wake is high
     - 1
     - 0
     - running
     - 1

clk_run stays low through START, and its first pulse comes half a period
after precharge is released. The settling and ready times of section 4.2
count from the rise of wake and include the synchroniser. The plot shows
the wake runs at tt, with the stray steps of section 4.3 after the base
window.

.. image:: wake.png

The sequencer is taken through the kit's stock OpenROAD flow for
ihp-sg13g2 and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate. Its figures are listed below.

.. list-table:: Sequencer after the flow, run S9
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Value
     - Source
   * - Worst setup slack (ns)
     - 0 or more
     - 249.42
     - routed netlist
   * - Worst hold slack (ns)
     - 0 or more
     - 0.100
     - routed netlist
   * - Routing DRC and antenna violations
     - 0
     - 0
     - routed netlist
   * - Leakage at the slow Liberty corner, 125 C (nW)
     - printed only
     - 87.0
     - routed netlist

The routed sequencer holds 96 standard cells on a die of 141.1 by
147.4 um.
The gate of clk_run is not timed by OpenSTA (``doc/design_notes.rst``,
section 2).

6. Supply current and duty cycle
================================

The model bench runs the whole macro for 42 us at Cx = Cs and averages the
avdd current over whole clock periods in START, while running and asleep.
The model then takes the mean over a 10 ms period with the macro awake for
1% of it. The synchroniser's two cycles are counted at the sleep current,
and START at its own current with the clock stopped.

::

    I_avg = (I_start · t_start + I_run · (t_on - t_sync - t_start) + I_sleep · (T - t_on + t_sync)) / T

    T        10 ms
    t_on     1% of T
    t_sync   2 clock cycles
    t_start  20 clock cycles

The currents and their mean are given below at each corner's own supply.

.. list-table:: Supply current, model bench of run S9
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - avdd current in START (uA)
     -
     - 538.4
     - 408.4
     - 603.0
     - extracted core
   * - avdd current running (uA)
     -
     - 619.9
     - 581.6
     - 635.5
     - extracted core
   * - avdd current asleep (uA)
     -
     - 0.0016
     - 0.0015
     - 0.0221
     - extracted core
   * - Mean avdd current at 1% of 10 ms (uA)
     - printed only
     - 6.06
     - 5.59
     - 6.28
     - model

7. Model
========

The model gives out at a settled Cx as vcm plus a sum of terms. Each term is
one line of ``capwake/model.py``:

::

    out          = vcm + ideal + rf_spread + cs_corner + vcmx_error
                       + tia_offset + finite_gain + tracking + legs + subtractor

    ideal        =  0.5 · Rf0 · f · Vdd · (Cx - Cs0)
    rf_spread    =  (g · Rf - 0.5 · Rf0) · f · Vdd · (Cx - Cs0)
    cs_corner    = -g · Rf · f · Vdd · (Cs - Cs0)
    vcmx_error   = -2 · g · Rf · f · (Cx + Cs) · (vcmx - Vdd/2)
    tia_offset   = -g · (Vos1 - Vos2) · (1 + 2 · f · Rf · Csense)
    finite_gain  = -g · (e(out1) - e(out2)) · (1 + 2 · f · Rf · Csense)
    tracking     =  swing · (1 + 2 · f · Rf · Csense) / (2π · GBW · Rf · Cf)
    legs         =  (g_ref - g) · (out2 - vcm)
    subtractor   =  (1 + g) · Vos_sub

    Rf0, Cs0     design values, 120 kOhm and 2.5 pF
    g            R2/R1 of the subtracter's inverting leg
    g_ref        (1 + g) · R2/(R1 + R2) of its reference leg, g when the legs match
    Rf, Cf       means of the two TIAs
    Csense       Cx + Cs + Cstray
    swing        g · Rf · f · Vdd · (Cx - Cs)
    e(level)     virtual-ground error of the TIA opamp at an output level, less its offset

The ripple is the sawtooth of the two TIA outputs at twice the clock,
stepped by Q/Cf and filtered by the subtracter. Settling passes the step
from vcm through the Rf·Cf and R2·C2 poles, and the noise is the .noise
estimate of section 4.5.

Every parameter is measured at the corner on the devices as netlisted:
resistors from an I-V sweep, capacitors at 1 MHz, the opamp's error curve
and GBW with its TIA load, and vcm, vcmx, the offsets and the output noise
from a run of the core, subtracter, midsupply and bias held in phase 1.
Cstray is the pad on sense plus the extracted wiring of the sense net. The
parameters of the model runs are listed below.

.. list-table:: Model parameters, model bench of run S9
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Vdd (V)
     - 3.3
     - 3.0
     - 3.6
   * - Rf (kOhm)
     - 120.07
     - 130.81
     - 110.28
   * - Cf (pF)
     - 60.14
     - 66.13
     - 54.17
   * - Cs (pF)
     - 2.508
     - 2.757
     - 2.260
   * - R1 (kOhm), g = R2/R1
     - 795.2, 0.5000
     - 866.3, 0.5000
     - 730.3, 0.5000
   * - C2 (pF)
     - 8.005
     - 8.802
     - 7.209
   * - Cstray on sense (pF)
     - 2.029
     - 2.029
     - 2.029
   * - vcm - Vdd/2 (mV)
     - -0.233
     - 0.252
     - -0.910
   * - vcmx - Vdd/2 (mV)
     - -0.359
     - 0.137
     - -1.073
   * - Vos1 - Vos2 (mV)
     - 0.000
     - 0.000
     - -0.026
   * - Vos_sub (mV)
     - -0.401
     - -0.344
     - -0.565
   * - TIA opamp GBW, gain times frequency at 100 kHz (MHz)
     - 23.31
     - 25.26
     - 20.32
   * - Output noise in 1 kHz (uV rms)
     - 20.49
     - 18.50
     - 23.05

``python3 -m capwake.records`` drives the model with a 1 kHz sensor
(Cx = 2.5 pF + 2.5 pF·sin) for four cycles and with 1 pF steps held for 1 ms
each, both sampled every 0.25 us. The sine is fitted over its last three
cycles, and each step is read over its last 100 us. Its figures are listed
below.

.. list-table:: Model records, from the model parameters of run S9
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Sine amplitude (mV)
     - 993.5
     - 982.5
     - 997.4
   * - Sine gain error against 0.5·Rf0·f·Vdd·2.5 pF (%)
     - 0.36
     - 9.16
     - -7.65
   * - Sine lag (degrees)
     - 3.74
     - 4.48
     - 3.10
   * - Second and third harmonics against the fundamental (dB)
     - -65.5
     - -67.0
     - -63.4
   * - Sine residue (uV rms)
     - 91.6
     - 74.8
     - 114.5
   * - Step sensitivity (mV/pF)
     - 397.9
     - 393.7
     - 399.3
   * - Step linearity (% of 1.98 V)
     - 0.054
     - 0.045
     - 0.069
   * - Step settling to 1 mV (us)
     - 48.8
     - 58.0
     - 40.3

.. image:: model_sine.png

.. image:: model_steps.png

8. Layout
=========

capwake_core is drawn by one Magic Tcl script, ``layout/capwake_core.tcl``.
The two opamps and the switches lie in one row along the bottom, with Cs
among the switches. The Rf bars of the two TIAs are interleaved above that
row, and the two Cf fill the upper part as one common-centroid array of MIM
units. The input pairs are common-centroid as well. No MIM has its bottom
plate on sense or on a TIA input. The core passes DRC and LVS in run S9, and its
capacitance-only extraction is what the whole-macro testbenches simulate.

.. image:: capwake_core.png

8.1 Capacitor area
------------------

Every MIM of the macro is a unit of 75 by 75 um or less (rule MIM.g of the
kit's layout rules). The macro holds 114,631 um2 of MIM against a budget of
120,000 um2, which is 66% of what rule MIM.gR recommends for a whole chip.
The table lists every MIM device with its units and its area over all of
its placements (``python3 -m capwake.devices``, from the netlists of the
design).

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 10 14

   * - Cell
     - Device
     - Function
     - Units
     - Area (um2)
   * - capwake_core
     - CF1, CF2
     - TIA feedback, 60 pF each
     - 8 + 8
     - 79,976
   * - midsupply
     - CX
     - vcmx decoupling, 15 pF
     - 2
     - 9,997
   * - subtractor
     - C2A, C2B
     - filter pole of each leg, 8 pF
     - 1 + 1
     - 10,658
   * - opamp (two)
     - CC
     - Miller capacitor
     - 2
     - 3,200
   * - opamp (two)
     - CB
     - class-AB coupling to the output PMOS
     - 2
     - 2,664
   * - capwake_core
     - CS
     - reference capacitor Cs, 2.5 pF
     - 1
     - 1,663
   * - subtractor
     - CC
     - Miller capacitor
     - 1
     - 1,600
   * - midsupply
     - CP
     - replica loop
     - 1
     - 1,332
   * - subtractor
     - CMA, CMB
     - R1 taps, 1 pF each
     - 1 + 1
     - 1,332
   * - midsupply
     - CREF, CR, CM
     - divider tap, replica node, replica mirror
     - 3
     - 1,005
   * - bias
     - CH1, CH2
     - TIA gate lines to avdd
     - 1 + 1
     - 670
   * - phase_gen
     - CD1, CE1, CD2, CE2
     - non-overlap delays
     - 4
     - 256
   * - phase_gen
     - CC1, CC2, CS1, CS2, CX1, CX2
     - holds on the gate outputs and stack nodes at the clock edges
     - 6
     - 176
   * - level_shifter (three)
     - CX, CXB
     - latch holds at the input edges
     - 6
     - 102
   * - Total
     -
     -
     -
     - 114,631

The midsupply's other decoupling is made of sg13_hv MOS capacitors in
10 by 10 um units, used only where the gate sits 1 V or more from the body
at slow_cold. Their gate area is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 26 18 28

   * - Device
     - Type
     - Node
     - Gate area (um2)
     - Capacitance at ss / tt / ff (pF)
   * - CC
     - PMOS to avdd
     - drive, 2.32 V from avdd
     - 7,400
     - 32.0 / 33.0 / 34.1
   * - CD
     - NMOS to vss
     - vcm, 1.50 V
     - 4,800
     - 20.0 / 20.8 / 21.5
   * - CGN
     - NMOS to vss
     - gate_n, 2.57 V
     - 1,400
     - 5.97 / 6.18 / 6.39
   * - CGP
     - PMOS to avdd
     - gate_p, 2.33 V from avdd
     - 1,400
     - 6.06 / 6.25 / 6.44
   * - CGRN, CGRP
     - NMOS to vss, PMOS to avdd
     - replica gate lines
     - 300 + 300
     - 1.28 to 1.38 each

The voltages are those at slow_cold, and the capacitance is taken at each
corner's operating point from block runs of the schematic made while the
cell was designed, which were not kept.

9. Open items
=============

Every row of the specification is built and met in run S9, except the
sensitivity stretch row, which is printed as missed at two of its six runs
and gates nothing (section 4.1). The items below stand in
``signoff/pending``. They come from the core's testbench at crossed
corners, which runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Reason
   * - tia_gap at ss and at ff with wcs passives, both at 125 C and 3.6 V
     - The larger packets of 3.6 V ramp the TIA outputs faster while the
       GBW is lowest, which widens the gap between the virtual grounds.
   * - core_sense_shift at the same two crossed corners
     - The same wider gap moves the core's sense-stray shift beyond its
       half of the stray budget. The whole macro was not run there.

The figures of the crossed corners are kept in ``doc/verification.rst``,
section 4, and the limits of the checks made so far in
``doc/design_notes.rst``, section 2. The stress testbench is run at
fast_hot alone, with one fall of wake in phase 1 and no second wake.
