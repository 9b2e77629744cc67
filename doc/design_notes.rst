.. ----------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
capwake design notes
=====================

1. Failures and fixes
=====================

Each failure met while the macro was designed is kept below with its cause
and its fix, per block, in the order in which it was met. Unless a note
names a run, its figures come from block-level ``signoff sim`` runs of the
schematic made while the block was designed, which were not kept.

1.1 Sequencer
-------------

* The self-checking testbench found clk_run still passing the high phase of
  the clock after rst_n fell, because the clock-gate latch is closed while
  the clock is high. The latch is now cleared by reset.
* The same bench showed one last clk_run pulse after wake falls, because the
  gate opened on the low phase before the fall. It was first taken as
  intended, since the sequencer slept within one cycle; the reset change
  below removed it.
* A fall of wake cleared the synchroniser at once, and the state and output
  registers then saw a new next state within the same cycle, so a fall close
  to a clock edge could leave one of them metastable for a cycle (found by
  reading the routed design's timing, where wake is a false path). The
  synchroniser's output now resets those registers: at once when wake falls,
  and released in step with the clock two edges after it rises, which the
  flow times as recovery and removal. The macro now sleeps as soon as wake
  falls, without the last clk_run pulse, and the testbench expects that.

1.2 TIA opamp and core
----------------------

* Cc of 2.4 pF with a 2.1 kOhm nulling resistor gave only 53 to 57 degrees
  in the precharge follower state. Rz was raised to 6.3 kOhm, which puts the
  left-half-plane zero near 12 MHz.
* The first cut (Cf = 30 pF, GBW near 5.7 MHz) left the two virtual grounds
  about 15 mV apart at the end of their phases, because each TIA output
  ramps between packets and the opamp needs an input error of that slope
  over 2*pi*GBW to follow it. 10 pF on sense moved out by -50 to +55 mV.
  Cf is now 60 pF and the opamp has 25 MHz of GBW at tt.
* A 160/2 um input pair at 20 uA a side gave only 192 uS at ss and 125 C
  (moderate inversion), 766 MHz*pF of GBW*Cf against 1,040. A 320/1 um pair
  of the same gate area gives 285 uS, about 1,130 MHz*pF, and an opamp
  offset sigma of 0.53 mV (30 fixed-seed samples at tt).
* The plan's 205 uA output stage was not needed once S7 parks the sense
  node during START, because no TIA follows into the sensor any more. 100 to
  120 uA left the gap unchanged (2.65 against 2.40 to 2.57 mV at ss, 125 C
  and 3.3 V) and saves about 0.5 mW. Cutting Rz to 3.1 kOhm raised the gap
  to 3.75 mV, so Rz stays.
* At slow_cold a TIA with its input switch open crosses unity gain at
  108 MHz, above the stability bench's 100 MHz sweep, which therefore found
  no crossing and printed a margin of zero. The sweep now ends at 1 GHz.
* In the core_gap bench the values read after an .ac analysis came out
  empty, because ngspice vectors belong to the plot in which they were made.
  They are carried as control variables.
* With Cf = 60 pF, S7 and a class-A output stage, 10 pF on sense still
  moved out by -13.2 mV at tt with Cx = 0 (a ``signoff sim`` wake run of the
  extracted core with the inner nodes saved). The plate edge of phase 1
  pulls TIA1's input down by up to 550 mV, and the 120 uA output stage
  slews back in about 40 ns, so TIA1's virtual ground averaged 17 mV below
  vcm over a period; the stray shared that charge and cut the dip, which
  moved out1 by +20.6 mV. The same dip kicked vcm by 10 to 14 mV through
  the input pair. The second stage is now class AB: 2 pF from the first
  stage's output to the gate of the output PMOS, which a 500 kOhm rhigh
  holds at the mirror's bias below 150 kHz. Recovery fell to about 6 ns,
  the dip to 363 mV, the mean of TIA1's input to -2.2 mV, and the stray
  shift to -6.2 mV at tt and -7.7 mV at fast_hot, with the quiescent
  current, gain and offset unchanged.
* With the output PMOS driven, Rz = 6.3 kOhm left 39.9 degrees at
  slow_cold on the extracted core with the input switch open (unity gain
  near 110 MHz), against 66 degrees on the schematic. An output device of
  0.5 um with 1 pF of coupling gave 42 degrees. Rz = 4.4 kOhm gives 99
  degrees there and 73 degrees at fast_hot, and moves the gap at fast_hot
  from 2.395 to 2.383 mV.
* A series resistor on the Cs plate (tried on the core bench) cut the dip
  at Cx = 0 from 409 to 144 mV with 4 kOhm, but doubled it at Cx = 5 pF
  (110 to 221 mV), so it was not kept.

* In sleep gate7 and the ibias node of each TIA opamp sat at avdd while
  first sat at vss, so CB held avdd. At the rise of enable first climbed to
  its operating point and CB lifted gate7 by 0.40 to 0.66 V above avdd
  (review finding 22). A PMOS switch from gate7 to ibias, held closed
  while precharge is high, kept gate7 inside the rails but sent first 0.29
  to 0.33 V below vss, because gate7 then fell with ibias before the tail
  current started. A PMOS diode from gate7 to ibias replaces it. It
  conducts only once gate7 is a threshold above ibias, so CB's charge goes
  into ibias at wake and the diode is off while running. gate7 now peaks
  35 to 62 mV above avdd on the extracted core.
* A first hand check of that wake showed no overshoot at all, because it
  woke the macro before gate7 had charged to avdd through RB (about 1 us).
  The check now sleeps for 7 us first.
* At the fall of enable first was clamped at once, CB pulled gate7 down,
  M7 drove out to avdd and Cf pushed tia1 and exc 0.26 to 0.44 V above
  avdd. An enable-driven PMOS now ties gate7 to avdd in sleep. It races the
  clamp on first through CB, and which side wins changes with the corner:
  a 3 um clamp on first left exc 187 mV above avdd at slow_cold, a 2 um one
  took ref 87 mV below vss at fast_hot, and clamps of 6 to 12 um did worse.
  A series switch that opened CB, source switches on M6 and M7 and a weak
  park of the tail were tried and dropped. The clamps stay at 2 and 1 um.
* The input pair's well (tail) floated in sleep and was pulled 0.39 to
  0.60 V below vss by the falling inputs, a forward-biased well. An NMOS
  clamp parks it on vss in sleep.
* Transmission gates of 5 by 10 um at the rated lengths loaded the pre
  line enough to cut the gap from the fall of pre to the first sense
  switch from 3.59 to 3.19 ns at tt. They keep 4 by 8 um, which gives
  1.30 kOhm at slow_cold for S2 and S4 (peak 1.85 kOhm on the way to
  vcmx), under the 1.9 kOhm budget.

* At the fall of enable with p1 high, vcm collapses while S5 is still
  closed, and TIA1's input and sense followed it down by about 0.3 V. ref,
  floating in sleep with S3 and S4 open, followed sense through Cs to
  0.254 V below vss at fast_hot (stress bench), which put 3.85 V across the
  S3 dummy's gate. NMOS parks driven by enb now hold ref, sense and exc at
  vss in sleep, ordered so that each hold is stiffer than the pull on the
  node that it couples to: ref (4 by 0.6 um), sense (0.6 by 0.6 um), exc
  (0.3 by 10 um, about 10 uA through Cx). ref now stays within 0.1 V of
  vss. A hand run with enable falling in phase 2 and a second wake kept
  the three nodes within -0.09 and +0.006 V.
* With the parks in place the worst device of the stress bench was the
  TIA2 tail source at the rise of enable: ib_tia2 rose 0.09 V above avdd
  (the en edge coupled through the opamp's ibias clamp and the wiring)
  while the tail was still held at vss, 3.702 V against the 3.7 V row.
  0.5 pF from each TIA gate line to avdd in the bias cell holds the kick
  (3.694 V, run S9) and slows the bias start-up from 0.08 to at most
  0.70 us, against 10 us.

1.3 Subtracter
--------------

* The opamp's 40/2 input pair left about 0.14 V of tail headroom in the
  subtracter at slow_cold, because its inputs reach vcm + 0.36 V. The
  subtracter uses an 80/1 pair.
* An integrator servo in the first A0 bench ran away to a false operating
  point. The bench closes the DC loop through a 1e9 H inductor instead.
* T = vn/(vp - vn) read at DC is corrupted by finite CMRR, so the
  subtracter's A0 was taken on a loop-broken copy of its amplifier. The
  phase margins are unaffected.
* The ripple on out at Cx = 0 (5.02 mV at tt and 5.87 mV at fast_hot in run
  S1, the first cut's sign-off run) was a copy of vcm. The reference leg held
  C2 from vcm to the non-inverting input, so out followed every kick on vcm
  at full size. A rerun of the first cut's wake deck at tt with the inner
  nodes saved traced the kick to the TIA input pair, through the dip of
  TIA1's virtual ground in phase 1 (section 1.2). C2 of the reference leg
  now goes to vss, so that leg
  sees vcm through a 75 kHz pole and R2 still carries the DC current.
* With C2 on vss alone the ripple was still 2.55 mV, now the TIA output
  spike integrated through R1 into C2. 2 pF from each R1 tap to vss adds an
  800 kHz pole that removes it (0.49 mV at tt and 0.38 mV at slow_cold with
  Cx = 0, from ``signoff sim`` wake runs of the second cut).
* The output stage was cut from 90 to 60 uA to win back power for the TIAs.
  The subtracter's systematic output offset at tt moves from -0.48 to
  -0.61 mV.

* R1 and R2 were doubled to 800 and 400 kOhm, which halves C2 to 8 pF
  and each tap to 1 pF at the same poles and brings every MIM of the cell
  within 75 by 75 um (rule MIM.g). The stability bench first read the
  subtracter's loop with S5 to S7 open, so sense had no DC path and the
  operating point came from ngspice's transient fallback (review finding
  26). The core is now held in phase 1 for that loop. Every operating
  point of that bench still opens with a singular-matrix warning on a
  midpoint of series rppd and converges by gmin stepping, which is not the
  fallback; a deck of two rppd in series alone does not show it, and its
  cause was not traced further.

1.4 Midsupply and bias
----------------------

* A single-stage follower for vcm had about 10 kOhm of closed-loop output
  resistance, so chain mismatch moved vcm by 3.6 mV and the subtracter's
  leg current would move it by about 20 mV. A PMOS source follower now sits
  inside the loop.
* Any loop that senses vcmx regulates its mean and leaves about 25 mV of a
  plate kick at the opening of S2 and S4. vcmx is driven by an open class-AB
  follower instead, and a one-unit replica with the same drain bias is
  trimmed against vcm by a slow loop that never sees vcmx.
* The open follower first sat 0.4 to 1.3 mV off vcm, from the drain-voltage
  gap between its gate diodes and its output devices. The replica trim
  brings the static error to about 0.1 mV.
* Kicks coupled through Cgs and the diode chains into vcm by 8 mV. 6 pF on
  each gate line and 20 pF on vcm leave about 1.5 mV. That decoupling is now
  made of sg13_hv MOS capacitors (below).
* In power-down, clamping the follower gate to avdd drove the input pair
  backwards and drew 181 uA. That gate is now clamped to vss, which also
  removes a 1.1 V overshoot of vcm at start-up.
* A PMOS diode whose well is vcm would be forward-biased by the avdd clamp
  on its gate line. An NMOS switch first isolated the diode in power-down,
  but the enable edge still joined the gate line, parked at avdd with its
  6 pF, to the diodes' p+ drains while vcm was near 0 V: 0.84 to 0.94 V of
  forward bias for about 0.2 us, and vcm overshot by 49 to 84 mV (review
  finding 21). Both gate_p lines are now clamped to vss in sleep by NMOS
  switches driven by enb, so no diode drain can rise above its well at
  either edge, and the isolating switches are gone.
* An NMOS series switch in the bias cell starved the mirror at slow_cold
  (2.7 uA instead of 10 uA), because its source sits on the 1.8 V cascode
  stack. The switch is a PMOS driven by enb.
* Without a capacitor on the divider tap, the input pair's Cgs cut the vcm
  loop margin to 51 degrees at slow_cold. 0.5 pF on the tap and 16 pF of
  Cc gave about 70 degrees. 1 pF on the tap slowed vcm's start-up to 6.7 us.
* A 4 um divider switch dropped the tap by 1.4 mV, so it is 20 um wide.
* The midsupply loops close inside the cell, so the stability bench breaks
  them in a probed copy of the cell's netlist, now made in the build from
  the cell's own netlist. The copy is checked against the cell (operating
  points within 10 uV, pin impedances within 0.1%) before a margin is
  printed. The check first passed on operating-point data left over when
  its impedance analysis failed, so every check value starts at a failing
  value. The first generated copy moved only one of the two replica drains,
  and the replica loop then read -0.5 dB with no crossing, so the check
  withheld the margin until both drains were moved.
* To win back power for the TIAs the midsupply went from 199 to 155 uA at
  tt. Four vcmx driver units left 0.79 mV of vcmx error at fast_hot, so it
  keeps six. A half-size replica with 4 um current sources put vcmx 1.05 mV
  off at slow_cold (narrow-width current ratio), so the replica stays full
  size. A 20 uA vcm follower cut the vcm loop margin to 60 degrees and a
  5 uA amplifier tail slowed vcm's start-up to 7.7 us, so the cell has a
  10 uA tail and a 30 uA follower.

* The bias cell's stack nodes went 0.41 to 0.47 V below vss at the fall of
  enable. Once the cascode clamp cut the output branches, the falling gate
  line dragged the floating stack nodes down through the gate capacitance
  of the mirror devices. A weak clamp on the gate line only slowed it
  (-0.28 to -0.36 V), so each stack node now has a clamp of its own, which
  leaves -0.04 V.
* With 16 pF of Cc, the startup bench's new overshoot measure read 428 mV
  on vcm at tt (370 mV before the gate_p lines moved). The drive node slews
  ahead of vcm while the gate-line current sources draw 20 uA through the
  diodes before the replica loop turns on. Cc is now 32 pF, which gives
  12 mV and brings vcm within 1 mV 0.3 us sooner.
* replica_mirror rose 0.09 to 0.12 V above avdd at wake, because replica
  jumps by about 0.75 V in 30 ns and couples through the Cgd of ML1. A MOS
  capacitor on replica_gate_n alone left 0.08 V; 0.5 pF from replica_mirror
  to avdd keeps it within 12 mV of avdd. A second MOS capacitor on
  replica_gate_p holds it against the dip of vcm when S7 closes, which
  took it 80 mV below vss.
* Decoupling moved to MOS capacitors to bring the cell from 44,000 to
  12,300 um2 of MIM (rule MIM.g and the macro's MIM budget, review finding
  23). Each is made of 10 by 10 um units with source, drain and bulk on one
  rail, and only where the gate sits 1 V or more from its body at
  slow_cold: vcm (1.50 V, NMOS to vss), drive (2.32 V from avdd, PMOS),
  gate_n (2.57 V, NMOS) and gate_p (2.33 V from avdd, PMOS). The loop node
  control sits only 1.0 V from avdd, so its capacitor stays MIM, and vcmx
  keeps two MIM units of 7.5 pF. A PMOS capacitor from vcm to avdd tripled
  the sleep current (0.091 uA), because vcm decays slowly in sleep and the
  capacitor drew about 50 nA from avdd for tens of microseconds, so vcm is
  decoupled to vss alone.
* The startup bench held precharge high through sleep and started from the
  operating point of the powered-down cells, which put the TIA input-pair
  wells at -0.56 V, a state the chip never reaches. Precharge now follows
  enable, and the bench starts from the power-on ramp with the initial
  conditions at zero, as the whole-macro benches do.

1.5 Phase generator, level shifter and switches
-----------------------------------------------

* The first delay values gave gaps of 18.7, 10.6 and 12.0 ns at tt. The
  rppd delay resistors were shortened from 191, 130 and 116 um to 150, 122
  and 96 um, for 15.0, 10.0 and 10.2 ns.
* A 0.1 ns time step in the phase bench cost 5 minutes per corner. A 10 ns
  maximum step gives the same gaps within 0.03 ns in about 85 s.
* The whole-macro runs of the first cut stopped now and then with "timestep
  too small" 20 to 40 ns after a falling clock edge. The node that ngspice
  names is only the first free unknown of the matrix, and moving the bench
  mirror's lines made it name clk_run at the same instant. A logging probe
  on every Newton iterate showed the cause: in a step that crosses a fast
  clock edge Newton overshoots, small nodes of the phase generator (gate
  outputs, nodes inside transistor stacks, a gate that fed back its own
  output) go to tens or thousands of volts, and ngspice retries the step
  from that diverged value, because the PSP models through OSDI have no
  voltage limiting. The generator was redrawn without a latch, with 1 um
  logic, whose iterates stay far smaller, and with weak inverters charging
  96 fF for its gaps (52 MOS and 4 MIM devices against 82 MOS, 6 rppd and
  6 MIM). Its iterations per simulated microsecond fell by 38%.
* The same generator stopped at power-up while both supplies ramped
  together, because the level shifters had undefined inputs and flipped all
  at once near avdd = 1.1 V. The 1.2 V supply now ramps before avdd, as
  the logic supply of the chip does.
* In precharge the generator now holds p2d alone. After a release with the
  clock low (the only one the sequencer makes) p2d drops briefly and
  returns after p2, the normal phase-2 order, with the plates already on
  vcmx.

* At the rated gate lengths the clock edges of about 0.3 ns kicked the
  NAND outputs and their stack nodes up to 0.36 V beyond the rails, and the
  level shifter's latch nodes dipped 0.33 V below vss as its input NMOS
  released them (found with the stress bench's tight tolerances; at the
  whole-macro speed settings a floating stack node also drifted to 0.86 V
  above avdd, which tight tolerances showed to be numerical). Small MIM on
  c1, c2 and the stack nodes, MIM on the latch nodes, narrower latch
  pull-ups (0.3 by 1 um) and a slower inb fall now hold them. Putting run
  on top of the NAND stack instead took the stack node to -0.53 V and was
  reverted.
* With en on top of the p2d precharge stack, the stack node's capacitor
  hung on p2db while the clock ran and cut the gap from p2d's fall to p2's
  fall to 2.70 ns at ff, -40 C, 3.0 V. pre is now on top.
* A 3 um en and pre PMOS pair in the p2d gate passed the phases bench but
  lifted g2_p 0.22 V above avdd in the whole macro at fast_hot, because the
  macro's enable and precharge edges are faster than the bench's 2.5 pF
  load on en gives. Only the pre-gated PMOS is widened, to 2 um.
* At the rated length the level shifter's input NMOS keeps the latch
  flipping down to 0.9 V of dvdd (below 0.85 V before), and the clock
  shifter's worst delay grows from 2.69 to 6.58 ns at slow_cold with
  1.08 V. It keeps the rated length.

* Once the core's switches were lengthened, the phase lines carried more
  gate charge and the macro's enable and precharge edges (0.4 to 0.5 ns,
  with clkb falling in 0.21 ns) kicked the p2d gate's stack nodes 0.19 to
  0.20 V past the rails. A weaker level-shifter output stage slowed en but
  let the lightly loaded clk line overshoot avdd by 0.17 V on its falling
  edge, and enb dip 0.14 V below vss through the 30 fF of en-to-enb wiring
  in the drawn core. The output stages keep their size and the pre-drivers
  are weak and long instead, so every shifter output follows an edge of
  about 1 ns.
* Moving the en and pre PMOS of the p2d gate next to p2db only moved the
  kick, and the channel charge of about 3 um2 of PMOS gate took p2db to
  3.76 V at the rise of enable. p2d is now pre + x2·e2 without the en term,
  because precharge is high only while enable is high, which removes two
  devices and the node g2_a.
* Swapping the request pull-ups left x1_a and x2_a at avdd with both PMOS
  off when p2 or p1 rose, and they floated 0.26 V above avdd. The swap was
  reverted and 4 by 4 um MIM hold those nodes.
* The phases bench loaded en with 2.5 pF, which gave slower edges than the
  macro and hid the kicks above. Its line loads and its copies of S1 and S3
  now follow the core and the macro, and its edges at fast_hot match the
  macro's within about 10%.

1.6 Layout of the core
----------------------

* Magic writes rppd without the EXTBlock layer, so LVS saw no resistor. A
  KLayout script adds it to the GDS after Magic.
* The class-AB bias resistor is the core's first rhigh. Magic writes it
  without EXTBlock and without the nSD layer that the kit's PCell draws over
  the same area as pSD, so LVS again saw no resistor there. The same script
  adds both to each rhigh cell.
* The generators' default vias left small Metal2 pads (M2.d) and notches
  where 0.3 um wires met 0.4 um pads (M2.b). Wires and pads are 0.4 um and
  the generators place no vias.
* Gate stubs came within 0.11 um of the drain columns (M1.b). Each stub now
  starts at the contact edge.
* A TopVia1 under 0.62 um gave no cut, because Magic keeps a 0.1 um border,
  which left the compensation node open in LVS.
* The tail ties ran outside their well (NW.e1, LU.b), and the top row of the
  input pair lay over 20 um from a tie (LU.a). The well encloses every tie
  by 0.62 um and a third tie strip sits above the pair.
* The pair's right-hand dummy gates missed the tail strip, which split the
  tail net in LVS. The strips were lengthened.
* A saved .mag file in Magic's working folder is read back in place of the
  cell being built, so ``make layout`` starts from an empty folder.

* Extending the avdd tap for the new gate7 clamps left 0.6 um of n-well
  enclosure against the 0.62 um of NW.e1; the tap now starts 0.8 um in.
  With a 5 um switch NMOS the gate-channel via pad sat 0.05 um from the
  gate pad (M1.b); it went away when the width returned to 4 um.

* The long-gate PCell of the exc park (L = 10 um) puts its gate-contact
  row 0.09 um above the drain via pad (M1.b). The via now sits 0.35 um
  below the device with a Metal1 strap up to the drain.

1.7 Benches
-----------

* ngspice printed every .meas result, and signoff read each one as a
  figure. Intermediate measures are now sent to /dev/null or computed in the
  post script.
* The whole macro has no DC operating point in ngspice, because the
  cross-coupled level shifters leave gmin and source stepping without a
  solution. Every whole-macro bench starts from a power-on ramp of the
  supplies with all nodes at zero (uic), which is also how the chip starts.
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
  XSPICE device, and the sequencer's bridges are such devices. That doubled
  the time points of every whole-macro run. ``set xtrtol=7`` restores the
  default.
* ``wrdata`` refused columns named as a ``.csparam`` parameter, because the
  name resolved to the one-point constant first. The parameters are passed
  as ``p_NAME`` and copied into time vectors.
* The whole-macro runs cost 8.6 CPU-seconds per simulated microsecond at
  tt on the extracted core (hand runs of the wake deck, outside the
  repository), because Magic writes each finger as its own transistor:
  184 in the core. The extraction for the benches (``make pex``,
  ``capwake/netlist.py``) merges identical parallel fingers into one
  device with m (73 devices), keeping the junction areas and the wiring
  capacitance, and the rate fell to 5.5 CPU-seconds; signoff checks that
  netlist against the schematic before each run.
* Settling every point to 0.2 mV within the window took 9.5 Rf·Cf for the
  wake and 5 to 8 Rf·Cf for each transfer step (commit e31689e), 4,260 us
  of whole macro for the CI run, about 390 CPU-minutes at 5.5 CPU-seconds
  per microsecond. The windows now end once the
  subtracter and filter poles have died, and ``capwake.measure.settled``
  fits the last 9 us with one exponential and reads its final value. A
  first fit took tau from each window's own averages, and refused the exc
  stray at slow_cold (12.7 us, outside the range; a long wake run made
  before the class-AB change, read again), where that window moves
  by 0.1 mV and its steps are simulator noise; a stray window now takes the
  tau of the wake step before it, and the baseline takes Rf·Cf at tt.
* chgtol 1e-12 for the whole-macro decks stopped at power-up with
  "timestep too small" on the bench mirror's gate; chgtol 1e-13 with
  reltol 2e-3, vntol 10 uV and abstol 0.1 nA runs and halves the cost
  (doc/verification.rst, section 3).
* In run S2, signoff ran the logic command at each of the three corners at
  once, although it has no_corners, and the three runs wrote one log file:
  one read a truncated log and gave no figure. Each run now logs into its
  own run folder, and the testbench is built with the rest beforehand.
* The stray capacitors waited at mid-supply through 10 MOhm, which takes
  100 us to charge them, so they were still far from mid-supply when
  switched in. The kick had not settled in the baseline window (sample 1
  read -2.63 mV of sense-stray shift where -1.16 mV is right). They now
  start at vdd/2.

* The first device-voltage run showed that the fixture's speed settings
  (reltol 2e-3, chgtol 1e-13) step over the sub-nanosecond spikes at the
  clock and enable edges: the level shifter's latch dip read -0.18 V
  there and -0.37 V at reltol 1e-4 and chgtol 1e-15, and a floating stack
  node of the phase generator drifted to 0.86 V above avdd, which the tight
  run did not show. The stress and startup benches therefore run at the
  tight settings, which trtol 1 moves by 3 mV at most.
* The stress bench's first sleep lasted 3 us, but a floating TIA well took
  3.5 us after the fall of enable to reach its lowest, in the startup
  bench at fast_hot. The stress bench now holds 5 us of sleep.

1.8 Model
---------

* The first cut of the model took the opamp's GBW as the unity crossing of
  its loaded open loop (9.2 MHz at tt). The output pole, with 60 pF of Cf on
  the output, sits below that crossing, so the ramp that the TIA follows
  between packets sees the -20 dB/decade part of the gain instead (23.3 MHz
  at tt, read as the gain times frequency from 30 to 300 kHz). The tracking
  term came out 2.5 times too large, and the model differed from the
  transistor transfer by 7.3 mV at slow_cold and -40 C (``signoff sim``
  runs of the transfer and model benches before commit f4760f1, folders
  outside the repository). The opamp block run now reads
  the GBW at 100 kHz, and the six transfer runs of run S6 agree within 2.1
  to 2.8 mV.
* The block runs' log check matched "error" in a deck's own title line and
  in ngspice's "Warning: singular matrix" notes, which ngspice prints before
  dynamic gmin stepping finds the operating point of the kit's resistor
  model at 27 C. The check now reads ngspice's error lines, "timestep too
  small", missing vectors and files, and every failed step or measure.
* rppd has no voltage coefficient to speak of in the kit's model (Rf moves
  by 4 ppm from -1.2 to +1.2 V across it, in a hand run of the passives
  block at slow_cold outside the repository), so the model takes each
  resistor from the slope of its I-V sweep.
* The held run first echoed its levels with six digits, which rounds vcm
  and the TIA offsets to 10 uV and made both offsets read -0.190 mV
  exactly. The deck prints them with ngspice's full precision.
* The first cut of the records drove each pole with the input at the end
  of each 0.25 us step, which leads the output by half a step (0.09 degrees
  at 1 kHz); the known-answer test of the sine's lag found it. Each pole is
  now driven by the mean of its input over the step.
* The model took the subtracter's gain from the R1 and R2 of the inverting
  leg alone, although it reads the reference leg too, so a slip in one
  leg's resistor would have escaped it. A ``legs`` term now carries the
  gain of out2 through the reference leg's divider; with matched legs it
  is zero and no figure of run S6 moves.
* The model's out at Cx = 0 stays about 2.5 mV below the transistors' at
  every corner while the other points agree within 1 mV, so about 0.13% of
  the gain is still unexplained. The charge injection of the plate switches
  and the sense node's junction capacitance are not in the model.

1.9 Sequencer flow
------------------

* A core origin of 20.16 um was moved to 22.68 um by the floorplan, because
  the rows of the platform are 3.78 um high. The core now spans 20.16 by
  22.68 um to 120.96 by 124.74 um, on both the site grid and the rows.
* signoff runs the flow command at each of the three corners at once,
  although it has no_corners, and two of three runs that shared one
  build/flow folder failed in make. Each run now builds in its own run
  folder.

2. Open items
=============

The first item below stands in ``signoff/pending`` and has had no design
attempt yet. The others are limits of the checks made so far and have no
row.

* At the crossed corners of 3.6 V and 125 C (ss, and ff with wcs
  passives), the core's tracking gap is 2.85 to 2.96 mV against the
  project's 2.8 mV, and its sense-stray shift -8.29 to -8.37 mV against
  7.5 mV (run X1, ``doc/verification.rst``, section 4). The larger packets of 3.6 V
  ramp the TIA outputs faster while the GBW is lowest. More GBW at the same
  phase margin (a wider tail, about 0.1 mW more at tt) is the expected fix;
  the whole macro was not run at those corners.
* The phase gaps at the crossed corners are met since the clock cells were
  redrawn (3.64 to 7.83 ns, run X1). The gap after a release of precharge
  with the clock high is still ordered by delay, not by logic.
* The exc-stray shift at slow_cold with Cx = 5 pF grew from -0.18 mV
  (run S6) to -4.06 mV (run S9) against 15 mV. S2 at its rated length has
  1.30 kOhm at vcmx and up to 1.85 kOhm on the way at slow_cold, close to
  the 1.9 kOhm of the plate-switch budget, so 17 pF on exc settles over
  only about seven time constants of the window. That cause is expected
  from the resistance and was not confirmed by a separate run; a wider S2
  costs gate charge on p2d and the pre-to-sense gap.
* The device-voltage rows hold with about 5 mV to spare (3.695 V against
  3.7 V at fast_hot, run S9). The worst devices are the level shifters'
  latch PMOS, whose latch node dips 94 mV below vss on the fast input edge
  from the sequencer's driver. The divider switch of the midsupply lifts
  its drain 0.15 V above avdd at the fall of enable, which sets the
  worst junction of the macro.
* The stress bench runs at fast_hot alone, with the fall of wake in
  phase 1 and no second wake after sleep. A hand run with the fall in
  phase 2 and a second wake at 21 us kept ref, sense and exc within -0.09
  and +0.006 V, but it is not a row. No bench drops wake during START,
  where p2d now stays high until pre falls, a few nanoseconds, and the
  phases bench's precharge-hold windows start 0.2 us after the rise of
  precharge, so a glitch at the edge itself is not judged there.
* Three uses that the stress bench does not run fail, as datasheet
  section 4.8 states. In a long sleep at 125 C nothing holds out1 and the
  TIA1 input, so leakage lifts them towards avdd and the rise of enable
  kicks them above it. Kit logic cells on the inputs give the level
  shifters faster edges than the bench's 1 kOhm and 1 ns, which pull the
  latch nodes further below vss. With avdd up and dvdd absent the shifters
  come up high and the macro runs in precharge (datasheet, section 3).
  Neither junction bench saves the supply ramp (both start at 1.6 us),
  on which the midsupply's vcm-well diodes are forward-biased, and at
  slow_cold the divider switch sees more than avdd + 0.1 V at the fall of
  enable. These two come from findings 38, 39 and 42 of the review of the
  reliability repairs, not from a run of the project. The expected fixes are a park of out1 and
  the TIA1 input through enb, as for ref, sense and exc, latch nodes held
  against faster edges, a defined power-up state of the shifters, and
  device and junction benches saved from t = 0 at every corner that wake
  from the sleep operating point through kit buffer cells.
* On the design of run S9, the whole-macro speed settings and reltol
  1e-4 differ at slow_cold by about one charge packet at the release of
  precharge: out lies up to 34 mV apart near 19 us and the difference
  decays with Rf·Cf, to about 0.3 mV at the end of the base window
  (``doc/verification.rst``, section 3). The whole wake at reltol 1e-4
  moves settle_us at slow_cold from 57.13 to 57.63 us and every other wake
  figure by 0.2 mV or less (run X3). It was not traced which packet
  differs.
* At the rated gate length the level shifter flips down to a dvdd of
  0.9 V, against 1.08 V at slow_cold, and the clock shifter's worst delay
  is 7.8 ns at slow_cold and 1.08 V (hand runs of the phases deck).
* OpenSTA does not time the AND gate that makes clk_run, because the gated
  clock only reaches an output port, so the check of the gate's enable
  against the fall of clk is not in the flow's hold slack. The latch output
  changed 0.15 ns (fast) and 0.37 ns (slow) after clk falls at the gate, by
  the arrival times without derate of a flow run before the reset change
  (``make flow`` with the RTL of commit f4760f1, not rerun since); the latch is transparent only
  while clk is low, so the enable can only change in the low phase.
* The flow's figures use its own nominal-RC extraction. The fast corner's
  hold slack of 0.10 ns (run S6) is the figure that minimum RC would move.
* The midsupply_loop bench starts its transient from an operating point,
  which at some corners converged only through ngspice's transient
  fallback (``doc/verification.rst``, section 1). The startup bench now
  starts from a power-on ramp with the initial conditions at zero, as the
  whole-macro benches do.
