<!-- ------------------------------------------------------------------------
     README.md    capwake readout macro
     ------------------------------------------------------------------------ -->

# aru-capwake

capwake is a duty-cycled readout macro for a single-ended capacitive pressure
sensor on a tyre-pressure chip, built with the sg13_hv devices of IHP SG13G2
for a 3.0 to 3.6 V supply and -40 to 125 C. It is a stray-immune symmetrical
charge-transfer converter. The sensor Cx and an on-chip reference Cs = 2.5 pF
share the sense node, their driven plates are stepped in antiphase by Vdd/2,
and two transimpedance amplifiers (Rf = 120 kOhm, Cf = 60 pF) average the
charging and discharging packets. A resistive subtracter of gain 0.5 takes
their difference and adds a second filter pole. A 1.2 V sequencer wakes the
macro, precharges the filter nodes to Vdd/2 while S7 parks the sense node
on vcm, starts the 2 MHz phase clock and raises ready.

    out = Vcm + 0.5 * Rf * f * Vdd * (Cx - Cs)        396 mV/pF at 3.3 V, 2 MHz

The technique follows "A 2.5 mW 370 mV/pF high linearity stray-immune
symmetrical readout circuit for capacitive sensors" (Journal of
Semiconductors 33(6), 2012), sections 2 and 3.

## 1. Block diagram

The macro is built from the cells below. Leaf cells are xschem schematics in
`cells/`, the core and the top level are SPICE subcircuits in `spice/`. The
core is drawn by one Magic Tcl script, `layout/capwake_core.tcl`.

```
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
```

| Cell | Form | Contents |
|---|---|---|
| opamp | xschem | Two-stage Miller amplifier, PMOS input pair, class-AB output stage, power-down |
| cmos_switch | xschem | Transmission gate with half-size dummies on both sides |
| capwake_core | SPICE, drawn | Two TIAs with Rf, Cf and precharge switches, S1 to S7, Cs |
| subtractor | xschem | Two-stage Miller amplifier with R1 = 800 kOhm, R2 = 400 kOhm, C2 = 8 pF; the reference leg's C2 goes to vss and 1 pF at each R1 tap |
| midsupply | xschem | rhigh divider, vcm buffer, class-AB vcmx follower with replica trim, MOS decoupling |
| bias | xschem | Series switch at ibias, cascoded mirror to four branches, 0.5 pF holds on the TIA gate lines |
| phase_gen | xschem | Four-phase non-overlap generator and switch drivers |
| level_shifter | xschem | 1.2 V to avdd shifter |
| capwake | SPICE | Top level |
| sequencer | SystemVerilog | Wake synchroniser, state counter, glitch-free clock gate |

## 2. Pins

The macro has the pins below. The sequencer sits beside it in the 1.2 V
domain.

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | Analog supply |
| dvdd | supply | 1.2 V | Level-shifter inputs. dvdd must be within its range before avdd rises, and while avdd is up. With avdd up and dvdd absent the level shifters come up high, so the macro runs in precharge and draws milliamperes from avdd until dvdd rises |
| vss | ground | | Ground and substrate |
| ibias | input | | 10 uA sunk into the macro from a source outside it, whose reference the chip powers down in sleep |
| clk_run | input | dvdd | Gated 2 MHz clock from the sequencer |
| enable | input | dvdd | High powers every path |
| precharge | input | dvdd | High shorts Cf and C2, holds the plates on vcmx, opens S5 and S6 and parks sense on vcm through S7 |
| exc | output | avdd | Driven plate of the sensor |
| sense | inout | avdd | Sense plate of the sensor, a virtual ground |
| out | output | avdd | Vcm + 396 mV/pF (Cx - Cs) at 3.3 V, loaded by 5 pF |

## 3. Results

The figures below come from run S9, `.ci/run` on a clean clone of commit
e756ad1 with an empty HOME (`doc/verification.rst`, section 6). The core (both TIAs, S1 to S7,
Cs) is simulated from its drawn layout, extracted with Magic; the other
blocks from their schematics with estimated wire loads, since they are not
drawn. stability_tia, tia_gap, core_sense_shift and noise use the same
extraction; opamp_a0_swing and opamp_a0_mid read the opamp's schematic. Each
figure is the worst over the corners that the row runs at, and a row that is
not met stands in `signoff/pending` with its reason. Only a run whose last
line reads SIGNOFF PASS is signed off; S9 ends in SIGNOFF PASS for capwake
and for capwake_core, and its four planted faults are caught. The whole of
`.ci/run` took 148.7 CPU-minutes.

| Row | Limit | Run S9 (extracted core) | State |
|---|---|---|---|
| function_tt | 0.22 to 0.379 V/V | 0.3007 to 0.3016 | met |
| function | 0.22 to 0.379 V/V | 0.2497 to 0.3611 | met |
| wake_settle | 100 us | 42.3 to 57.1 us | met |
| wake_ripple | 5 mV pk-pk | 0.154 mV (fast_hot, Cx = 5 pF) | met |
| ready_time | 100 us | 81.25 us | met |
| ready_margin | 0 us or more | 23.6 us (slow_cold, Cx = 0) | met |
| active_power | 3.2 mW at tt | 2.06 mW | met |
| sensitivity | 290 to 500 mV/pF | 354.0 to 446.9 | met |
| sensitivity_stretch (stretch) | 356.4 to 435.6 mV/pF | 354.0 (fast_hot, -40 C) and 446.9 (slow_cold, 125 C) outside | missed, printed |
| linearity | 1% of 1.98 V | 0.119% | met |
| stray_exc | 15 mV | -4.06 to +0.08 mV | met |
| stray_sense | 15 mV | -7.21 to +5.34 mV | met |
| baseline | 50 mV, 16 samples | -8.6 to +3.0 mV | met |
| stray_sense_mismatch | 15 mV, 16 samples | -2.32 to +2.92 mV | met |
| goal stray_sense_sum | 15 mV | 10.1 mV | met |
| sleep_current | 1 uA at fast_hot | 0.0220 uA (dvdd leakage 0.045 nA) | met |
| stability_tia | 55 degrees | 79.5 degrees | met |
| stability_subtractor | 55 degrees | 67.7 degrees | met |
| stability_midsupply | 55 degrees, lowest of phase 1, phase 2 and precharge | 71.8 degrees | met |
| startup | 10 us | 0.70 us | met |
| junction_startup (bias and midsupply, every corner, after the supply ramp) | 0.3 V | 0.134 V | met |
| vcm_overshoot | 50 mV | 7.6 mV | met |
| device_vgs, device_vgd, device_vds, device_vgb (whole macro, fast_hot, a wake after power-on) | 3.7 V | 3.695 V | met |
| junction_macro (whole macro, fast_hot, a wake after power-on) | 0.3 V | 0.154 V | met |
| rail_excess (printed, a wake after power-on) | none | 0.154 V | printed |
| noise (stretch, .noise estimate) | 10 fF rms | 0.053 fF rms | met |
| opamp_a0_swing, opamp_a0_mid | 60 dB, 70 dB | 73.5 dB, 86.6 dB | met |
| tia_gap | 2.8 mV | 2.40 mV | met |
| core_sense_shift | 7.5 mV | -6.08 mV | met |
| vcmx_error | 1 mV | 0.41 mV | met |
| vcm_step (stretch, printed) | none | 5.3 to 5.4 mV | printed |
| phase_gap | 3 ns | 5.17 ns | met |
| phase_precharge_hold, phase_sleep_low | 1 | 1, 1 | met |
| logic_bench, logic_reset | 0 | 0, 0 | met |
| model_agreement (model against transistors) | 20 mV | 1.79 to 2.46 mV | met |
| average_current (model, printed) | none | 5.59 to 6.28 uA at 1% of 10 ms | printed |
| flow_setup, flow_hold (routed sequencer) | 0 ns or more | 249.42 ns, 0.100 ns | met |
| flow_routing | 0 | 0 | met |
| logic_leakage (routed sequencer, printed) | none | 87.0 nW at 125 C | printed |

The error and noise model, `capwake/model.py`, writes out as the design
equation plus one line for each term that moves it (Rf spread, Cs at the
corner, vcmx error, TIA offsets, finite gain, tracking, the subtracter's
legs and offset), with the ripple, the settling and the .noise estimate
beside it. Its
parameters come from block runs at each corner through the sign-off
netlist (`capwake/bench.py`), and the transfer bench holds it to the
transistors. The sequencer is taken through the stock OpenROAD flow for
ihp-sg13g2 by `flow/run.py`.

The drawn core (`signoff/capwake_core.toml`) passes DRC and LVS and its
own limits in S9 (SIGNOFF PASS), and its planted layout fault is caught.
Outside CI, the core's bench at two crossed corners (3.6 V and 125 C)
misses tia_gap and core_sense_shift; those misses stand in
`signoff/pending` and in `doc/verification.rst`, section 4.

Every sg13_hv gate is drawn at the length that the kit's process
specification rates at 3.3 V (0.6 um NMOS, 0.5 um PMOS). The stress bench
holds every MOS within avdd + 0.1 V at fast_hot for a wake within
microseconds of power-on, with the logic inputs driven through 1 kOhm and
1 ns edges. After a sleep of tens of milliseconds at 125 C, or with kit
logic cells driving the inputs, the device row fails, and the supply ramp
itself is judged by no row (datasheet, section 4.8).
Operation at 3.6 V, which the supply range requires, is above that 3.3 V
rating. Every MIM is a unit of 75 by 75 um or less, 114,631 um2 in all
(`python3 -m capwake.devices`, checked by `tests/test_devices.py`). The open design
work is kept in `doc/design_notes.rst`, the review findings and their
coverage in `doc/design_review.rst`, and the benches, windows and simulation
cost in `doc/verification.rst`.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure by corner with its plots.

## 4. Building and testing

The project needs the tools below on PATH, with the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`: xschem, ngspice with OSDI and d_cosim, OpenVAF,
Icarus Verilog, Magic, Netgen, KLayout, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command of this machine. The sequencer's flow
needs OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`, by default
`/opt/orfs/flow`), and `make plots` needs matplotlib. `signoff` judges every row
of the specification; only a run whose last line reads SIGNOFF PASS is
signed off.

| Command | What it does |
|---|---|
| `make build` | Netlists the xschem cells, compiles the sensor model and the sequencer, draws the core and extracts it |
| `make` | Builds, then runs the wake bench at tt and prints its figures |
| `make test` | The test command: the project's own tests, then `signoff run` on `signoff/capwake.toml` and `signoff/capwake_core.toml`, then the open items in `signoff/pending` |
| `make logic` | The sequencer's self-checking testbench in Icarus |
| `make layout`, `make pex` | The core's GDS from `layout/capwake_core.tcl`, and its extraction with merged fingers for the benches |
| `make layout-png` | Redraws `doc/capwake_core.png` from the GDS |
| `make crossings` | Block benches at the crossed corners, outside CI (`doc/verification.rst`, section 4) |
| `make windows` | Long-window copies of the whole-macro benches against the CI windows, outside CI (section 2) |
| `make flow` | The sequencer through the stock OpenROAD flow, printing its slack, violations and leakage |
| `make records` | The model bench at each corner, then a 1 kHz sensor and 1 pF steps through the model, outside CI (section 8) |
| `make plots RUN=...` | Redraws every PNG of the datasheet in `doc/`: the curves from a finished sign-off run and its model runs, the layout from the GDS |

CI runs `.ci/run`, which installs what the tests use and calls `make test`.
