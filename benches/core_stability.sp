* core_stability: phase margin of the two TIAs of the extracted core
* ----------------------------------------------------------------------------
* core_stability.sp    TIA loop gain with the switches held in each phase
* ----------------------------------------------------------------------------

* Each TIA loop is left closed and driven through vcm at the non-inverting
* inputs. The loop gain T = vn/(vp - vn) is read at the TIA input, which holds
* while vn depends on the output alone. The subtracter loads both outputs as
* in the macro.

.include $ROOT/build/netlist/subtractor.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vavdd    avdd 0      {vdd}
vcm      vcm 0       dc {vdd/2} ac 0
vcmx     vcmx 0      {vdd/2}
ven      en 0        {vdd}
venb     enb 0       0

* Each ibias pin is pulled by an NMOS mirror with its own reference, as from
* the bias cell.
iref1    avdd gate1   10u
iref2    avdd gate2   10u
iref3    avdd gate3   10u
xdiode1  gate1 gate1 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode2  gate2 gate2 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode3  gate3 gate3 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink1   ib_tia1 gate1 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink2   ib_tia2 gate2 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink3   ib_load gate3 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1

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
* Core with sensor, stray and the subtracter as load
* ----------------------------------------------------------------------------

xcore    avdd 0 vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db        capwake_core

* 5 pF of sensor and 10 pF of stray; with Cs, 17.5 pF on the sense node
csensor  exc sense  5p
cstray   sense 0    10p

* A DC current into the sense node moves the charging TIA's output, so each
* state is also judged near both ends of the swing.
isense   0 sense    0

xload    avdd 0 out1 out2 vcm load_out ib_load en enb pre preb subtractor
cload    load_out 0   5p

.csparam vdd={vdd}

.control
set num_threads=1
save vcm xcore.tia1 xcore.tia2

let on = vdd
* full-scale output offset of a TIA, scaled with the supply
let swing = 1.1*vdd/3.3
let rf = 120k
set tia_pm = 1000

* ----------------------------------------------------------------------------
* Phase 1, phase 2 and precharge, each at three output levels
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

echo "tia_pm_deg = $tia_pm"
.endc

.end
