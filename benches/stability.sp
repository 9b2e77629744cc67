* stability: phase margins of the TIAs, the subtracter and the midsupply
* ----------------------------------------------------------------------------
* stability.sp    Loop gain of each amplifier at its operating point
* ----------------------------------------------------------------------------

* Each loop is left closed. The amplifier's non-inverting input is driven and
* the loop gain is T = vn/(vp - vn), read at the amplifier's own input nodes,
* which holds while vn depends on the output alone. The TIAs are driven
* through vcm, the subtracter through in2 with in1 and vcm quiet.

* The midsupply loops close inside the cell, so no pin can break them. They
* are read on a copy of the cell's netlist with a Tian probe in each loop,
* and the copy is checked against the cell before its margin is printed.

.include $ROOT/spice/capwake_core.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vavdd    avdd 0      {vdd}
vcm      vcm 0       dc {vdd/2} ac 0
vcmx     vcmx 0      {vdd/2}
ven      en 0        {vdd}
venb     enb 0       0

* Each consumer's ibias pin is pulled by an NMOS mirror, as from the bias cell.
* Every mirror has its own reference, so that no amplifier disturbs another's
* bias while the loop gains are read.
iref1    avdd gate1   10u
iref2    avdd gate2   10u
iref3    avdd gate3   10u
iref4    avdd gate4   10u
xdiode1  gate1 gate1 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode2  gate2 gate2 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode3  gate3 gate3 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode4  gate4 gate4 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink1   ib_tia1 gate1 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink2   ib_tia2 gate2 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink3   ib_sub gate3 0 0     sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink4   ib_load gate4 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Switch controls, set for each state in .control
* ----------------------------------------------------------------------------

vp1      p1 0      0
vp1b     p1b 0     {vdd}
vp1d     p1d 0     0
vp1db    p1db 0    {vdd}
vp2      p2 0      0
vp2b     p2b 0     {vdd}
vp2d     p2d 0     0
vp2db    p2db 0    {vdd}
vpre     pre 0     0
vpreb    preb 0    {vdd}

* ----------------------------------------------------------------------------
* TIAs with sensor, strays and the subtracter as load
* ----------------------------------------------------------------------------

xcore    avdd 0 vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db        capwake_core

* 5 pF of sensor and 10 pF of stray, with Cs the 17.5 pF on the sense node
csensor  exc sense  5p
cstray   sense 0    10p

* A DC current into the sense node moves the charging TIA's output, so each
* state is also judged near both ends of the swing.
isense   0 sense    0

xload    avdd 0 out1 out2 vcm load_out ib_load en enb pre preb subtractor
cload    load_out 0   5p

* ----------------------------------------------------------------------------
* Subtracter under test
* ----------------------------------------------------------------------------

vin1     in1 0     {vdd/2}
vin2     in2 0     dc {vdd/2} ac 0
xsub     avdd 0 in1 in2 vcm sub_out ib_sub en enb pre preb subtractor
csub     sub_out 0    5p

* ----------------------------------------------------------------------------
* Midsupply bias, from the bench mirror through a bias cell for each copy
* ----------------------------------------------------------------------------

vbench   bench_vdd 0    {vdd}
ibref    bench_gate 0   10u
xbref    bench_gate bench_gate bench_vdd bench_vdd   sg13_hv_pmos w=4u l=2u ng=1 m=1
cbench   bench_gate bench_vdd   2p
xbout1   ibias_cell bench_gate avdd avdd             sg13_hv_pmos w=4u l=2u ng=1 m=1
xbout2   ibias_copy bench_gate avdd avdd             sg13_hv_pmos w=4u l=2u ng=1 m=1

vhigh    high 0         {vdd}
vlow     low 0          0

xbias1   avdd 0 ibias_cell high low tia1_cell tia2_cell sub_cell ib_cell   bias
xbias2   avdd 0 ibias_copy high low tia1_copy tia2_copy sub_copy ib_copy   bias

* ----------------------------------------------------------------------------
* Loads of the midsupply: core held in phase 2, sensor, subtracter
* ----------------------------------------------------------------------------

.include $ROOT/benches/plates.inc

* ----------------------------------------------------------------------------
* Probe copy of the midsupply netlist
* ----------------------------------------------------------------------------

* The build writes the copy from the cell's netlist, with the vcm amplifier's
* feedback input and the replica amplifier's output each broken by a Tian
* probe at zero.
.include $ROOT/build/netlist/midsupply_probe.spice

* ----------------------------------------------------------------------------
* Midsupply cell and its probe copy, loads held in each state from .control
* ----------------------------------------------------------------------------

* switch controls of the midsupply's loads, apart from those of xcore
vmpre    mid_pre 0     0
vmpreb   mid_preb 0    {vdd}
vmp1     mid_p1 0      0
vmp1b    mid_p1b 0     {vdd}
vmp1d    mid_p1d 0     0
vmp1db   mid_p1db 0    {vdd}
vmp2     mid_p2 0      {vdd}
vmp2b    mid_p2b 0     0
vmp2d    mid_p2d 0     {vdd}
vmp2db   mid_p2db 0    0

xmid_cell     avdd 0 vcm_cell vcmx_cell ib_cell high low          midsupply
xload_cell    avdd 0 vcm_cell vcmx_cell tia1_cell tia2_cell sub_cell high low
+             mid_pre mid_preb mid_p1 mid_p1b mid_p1d mid_p1db mid_p2 mid_p2b mid_p2d mid_p2db
+             out1_cell out2_cell out_cell                         midsupply_load cx=5p cstray=10p
itest_cell    0 vcm_cell              dc 0 ac 0
itestx_cell   0 vcmx_cell             dc 0 ac 0

xmid_copy     avdd 0 vcm_copy vcmx_copy ib_copy high low          midsupply_probe
xload_copy    avdd 0 vcm_copy vcmx_copy tia1_copy tia2_copy sub_copy high low
+             mid_pre mid_preb mid_p1 mid_p1b mid_p1d mid_p1db mid_p2 mid_p2b mid_p2d mid_p2db
+             out1_copy out2_copy out_copy                         midsupply_load cx=5p cstray=10p
itest_copy    0 vcm_copy              dc 0 ac 0
itestx_copy   0 vcmx_copy             dc 0 ac 0

.csparam vdd={vdd}

.control
set num_threads=1
save vcm xcore.tia1 xcore.tia2 xsub.sum_n xsub.sum_p
+ vcm_cell vcmx_cell vcm_copy vcmx_copy
+ xmid_cell.drive xmid_copy.drive xmid_cell.control xmid_copy.control
+ xmid_cell.gate_n xmid_copy.gate_n xmid_cell.gate_p xmid_copy.gate_p
+ xmid_copy.vcm_sense xmid_copy.control_out v.xmid_copy.vprobe1#branch v.xmid_copy.vprobe2#branch

let on = vdd
let half = vdd/2
* full-scale output offset of a TIA, scaled with the supply
let swing = 1.1*vdd/3.3
let rf = 120k
set tia_pm = 1000
set sub_pm = 1000

* ----------------------------------------------------------------------------
* TIAs in phase 1, phase 2 and precharge, each at three output levels
* ----------------------------------------------------------------------------

alter vcm acmag = 1
foreach state 1 2 3
  alter vp1 dc = 0
  alter vp1b dc = $&on
  alter vp1d dc = 0
  alter vp1db dc = $&on
  alter vp2 dc = 0
  alter vp2b dc = $&on
  alter vp2d dc = 0
  alter vp2db dc = $&on
  alter vpre dc = 0
  alter vpreb dc = $&on
  if $state = 1
    alter vp1 dc = $&on
    alter vp1b dc = 0
    alter vp1d dc = $&on
    alter vp1db dc = 0
  end
  if $state = 2
    alter vp2 dc = $&on
    alter vp2b dc = 0
    alter vp2d dc = $&on
    alter vp2db dc = 0
  end
  * precharge holds p2d alone, and S7 parks the sense node on vcm
  if $state = 3
    alter vp2d dc = $&on
    alter vp2db dc = 0
    alter vpre dc = $&on
    alter vpreb dc = 0
  end
  foreach level -1 0 1
    let current = $level*swing/rf
    alter isense dc = $&current
    * a TIA with its input switch open crosses near 70 MHz at slow_cold
    ac dec 40 1k 1g
    foreach node tia1 tia2
      let loop = v(xcore.$node)/(v(vcm) - v(xcore.$node))
      let loop_db = db(loop)
      let loop_deg = 180/pi*cph(loop)
      * lowest margin over all downward 0 dB crossings, zero if there is none
      let count = length(loop_db)
      let margin = 1000
      let cross = 0
      let k = 1
      while k < count
        if loop_db[k-1] > 0
          if loop_db[k] <= 0
            let part = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
            let here = 180 + loop_deg[k-1] + part*(loop_deg[k] - loop_deg[k-1])
            if here < margin
              let margin = here
              let cross = real(frequency[k-1])*exp(part*ln(real(frequency[k])/real(frequency[k-1])))
            end
          end
        end
        let k = k + 1
      end
      if margin > 999
        let margin = 0
      end
      echo "tia state $state level $level $node: crossover $&cross Hz, margin $&margin deg"
      if margin < $tia_pm
        set tia_pm = "$&margin"
      end
    end
    destroy all
  end
end
alter vcm acmag = 0
alter isense dc = 0

* ----------------------------------------------------------------------------
* Subtracter running and in precharge, each at three output levels
* ----------------------------------------------------------------------------

* The core is held in phase 1 so that S5 gives the sense node a DC path. With
* S5 to S7 open it floats, and the operating point falls back to a transient.
alter vp1 dc = $&on
alter vp1b dc = 0
alter vp1d dc = $&on
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $&on
alter vp2d dc = 0
alter vp2db dc = $&on

alter vin2 acmag = 1
foreach state 0 1
  let pre_level = $state*vdd
  let preb_level = vdd - pre_level
  alter vpre dc = $&pre_level
  alter vpreb dc = $&preb_level
  foreach level -1 0 1
    let in1_level = half - $level*swing
    let in2_level = half + $level*swing
    alter vin1 dc = $&in1_level
    alter vin2 dc = $&in2_level
    ac dec 40 1k 100meg
    let loop = v(xsub.sum_n)/(v(xsub.sum_p) - v(xsub.sum_n))
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    * lowest margin over all downward 0 dB crossings, zero if there is none
    let count = length(loop_db)
    let margin = 1000
    let cross = 0
    let k = 1
    while k < count
      if loop_db[k-1] > 0
        if loop_db[k] <= 0
          let part = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
          let here = 180 + loop_deg[k-1] + part*(loop_deg[k] - loop_deg[k-1])
          if here < margin
            let margin = here
            let cross = real(frequency[k-1])*exp(part*ln(real(frequency[k])/real(frequency[k-1])))
          end
        end
      end
      let k = k + 1
    end
    if margin > 999
      let margin = 0
    end
    echo "subtractor pre $state level $level: crossover $&cross Hz, margin $&margin deg"
    if margin < $sub_pm
      set sub_pm = "$&margin"
    end
    destroy all
  end
end

echo "tia_pm_deg = $tia_pm"
echo "subtractor_pm_deg = $sub_pm"

* ----------------------------------------------------------------------------
* Midsupply in phase 1, phase 2 and precharge
* ----------------------------------------------------------------------------

* In precharge vcm also drives sense through S7 and the subtracter's
* reference leg, with the plates on vcmx. Every figure of the probe check is
* first set to a failing value, so that a failed analysis or a missing vector
* fails the check.
set mid_pm = 1000
set mid_ok = 1
foreach state 1 2 3
  alter vmp1 dc = 0
  alter vmp1b dc = $&on
  alter vmp1d dc = 0
  alter vmp1db dc = $&on
  alter vmp2 dc = 0
  alter vmp2b dc = $&on
  alter vmp2d dc = 0
  alter vmp2db dc = $&on
  alter vmpre dc = 0
  alter vmpreb dc = $&on
  if $state = 1
    alter vmp1 dc = $&on
    alter vmp1b dc = 0
    alter vmp1d dc = $&on
    alter vmp1db dc = 0
  end
  if $state = 2
    alter vmp2 dc = $&on
    alter vmp2b dc = 0
    alter vmp2d dc = $&on
    alter vmp2db dc = 0
  end
  if $state = 3
    alter vmp2d dc = $&on
    alter vmp2db dc = 0
    alter vmpre dc = $&on
    alter vmpreb dc = 0
  end

  * probe copy against the cell, at the operating point and in the
  * impedance of both pins
  op
  let op_worst = 1
  let op_worst = abs(v(vcm_cell) - v(vcm_copy))
  let step = 1
  let step = abs(v(vcmx_cell) - v(vcmx_copy))
  if step gt op_worst
    let op_worst = step
  end
  let step = 1
  let step = abs(v(xmid_cell.drive) - v(xmid_copy.drive))
  if step gt op_worst
    let op_worst = step
  end
  let step = 1
  let step = abs(v(xmid_cell.control) - v(xmid_copy.control))
  if step gt op_worst
    let op_worst = step
  end
  let step = 1
  let step = abs(v(xmid_cell.gate_n) - v(xmid_copy.gate_n))
  if step gt op_worst
    let op_worst = step
  end
  let step = 1
  let step = abs(v(xmid_cell.gate_p) - v(xmid_copy.gate_p))
  if step gt op_worst
    let op_worst = step
  end
  set op_run = $curplot

  alter itest_cell acmag = 1
  alter itestx_cell acmag = 1
  alter itest_copy acmag = 1
  alter itestx_copy acmag = 1
  ac dec 10 1k 100meg
  let z_points = 0
  let z_points = length(frequency)
  let z_step = 1
  let z_step = vecmax(abs(v(vcm_cell) - v(vcm_copy))/abs(v(vcm_cell)))
  let zx_step = 1
  let zx_step = vecmax(abs(v(vcmx_cell) - v(vcmx_copy))/abs(v(vcmx_cell)))
  alter itest_cell acmag = 0
  alter itestx_cell acmag = 0
  alter itest_copy acmag = 0
  alter itestx_copy acmag = 0
  let op_worst = 1
  let op_worst = {$op_run}.op_worst
  echo "midsupply state $state, probe copy against the cell: $&op_worst V at the operating point, $&z_step and $&zx_step of the pin impedances"
  if op_worst ge 1e-5 | z_step ge 1e-3 | zx_step ge 1e-3 | z_points le 1
    set mid_ok = 0
  end

  * vcm amplifier input, series voltage then shunt current
  alter @v.xmid_copy.vprobe1[acmag] = 1
  ac dec 20 1k 100meg
  let ydrive = v(vcm_copy)
  let xsense = v(xmid_copy.vcm_sense)
  set voltage_run = $curplot
  alter @v.xmid_copy.vprobe1[acmag] = 0
  alter @i.xmid_copy.iprobe1[acmag] = 1
  ac dec 20 1k 100meg
  let probe_current = i(v.xmid_copy.vprobe1)
  alter @i.xmid_copy.iprobe1[acmag] = 0
  let loop_v = -{$voltage_run}.ydrive/{$voltage_run}.xsense
  let loop_i = probe_current/(1 - probe_current)
  let loop_vcm = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
  set vcm_run = $curplot

  * replica amplifier output
  alter @v.xmid_copy.vprobe2[acmag] = 1
  ac dec 20 1k 100meg
  let ydrive = v(xmid_copy.control_out)
  let xsense = v(xmid_copy.control)
  set voltage_run = $curplot
  alter @v.xmid_copy.vprobe2[acmag] = 0
  alter @i.xmid_copy.iprobe2[acmag] = 1
  ac dec 20 1k 100meg
  let probe_current = i(v.xmid_copy.vprobe2)
  alter @i.xmid_copy.iprobe2[acmag] = 0
  let loop_v = -{$voltage_run}.ydrive/{$voltage_run}.xsense
  let loop_i = probe_current/(1 - probe_current)
  let loop_replica = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
  let loop_vcm = {$vcm_run}.loop_vcm

  * lowest margin over every downward 0 dB crossing of either loop
  foreach name loop_vcm loop_replica
    let loop_db = db($name)
    let loop_deg = 180/pi*cph($name)
    let count = length(loop_db)
    let own_margin = 1000
    let crossings = 0
    let cross = 0
    let k = 1
    while k lt count
      if loop_db[k-1] gt 0 & loop_db[k] le 0
        let part = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
        let here = 180 + loop_deg[k-1] + part*(loop_deg[k] - loop_deg[k-1])
        let crossings = crossings + 1
        if here lt own_margin
          let own_margin = here
          let cross = real(frequency[k-1])*exp(part*ln(real(frequency[k])/real(frequency[k-1])))
        end
      end
      let k = k + 1
    end
    let dc_db = loop_db[0]
    echo "midsupply state $state $name: $&dc_db dB at 1 kHz, $&crossings crossings, crossover $&cross Hz, margin $&own_margin deg"
    if dc_db lt 20 | crossings lt 1
      set mid_ok = 0
    end
    if own_margin lt $mid_pm
      set mid_pm = "$&own_margin"
    end
  end
  destroy all
end

if $mid_ok = 1 & $mid_pm lt 999
  echo "midsupply_pm_deg = $mid_pm"
else
  echo "midsupply: the probe copy differs from the cell or a loop has no crossing"
end
.endc

.end
