* core_gap: virtual-ground gap and sense-stray shift of the core alone
* ----------------------------------------------------------------------------
* core_gap.sp    TIA virtual-ground gap and sense-stray shift
* ----------------------------------------------------------------------------

.param dv     = 0
.param cx_ctl = -1

.include $ROOT/spice/capwake_core.spice

* ----------------------------------------------------------------------------
* One core with sensor, pads, bias mirrors and the subtracter as load
* ----------------------------------------------------------------------------

* Each copy has its own 1 kOhm phase drivers, so that neither loads the
* other's edges.
.subckt gap_copy avdd vcm vcmx ctl s_p1 s_p1b s_p1d s_p1db s_p2 s_p2b s_p2d s_p2db
+ cstray=0
ven      en 0        {vdd}
venb     enb 0       0
vpre     pre 0       0
vpreb    preb 0      {vdd}

* Each consumer's ibias pin is pulled by an NMOS mirror, as from the bias cell.
iref1    avdd gate1   10u
iref2    avdd gate2   10u
iref3    avdd gate3   10u
xdiode1  gate1 gate1 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode2  gate2 gate2 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xdiode3  gate3 gate3 0 0      sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink1   ib_tia1 gate1 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink2   ib_tia2 gate2 0 0    sg13_hv_nmos w=4u l=2u ng=1 m=1
xsink3   ib_sub gate3 0 0     sg13_hv_nmos w=4u l=2u ng=1 m=1

rp1      s_p1 p1       1k
rp1b     s_p1b p1b     1k
rp1d     s_p1d p1d     1k
rp1db    s_p1db p1db   1k
rp2      s_p2 p2       1k
rp2b     s_p2b p2b     1k
rp2d     s_p2d p2d     1k
rp2db    s_p2db p2db   1k

xcore    avdd 0 vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db        capwake_core

nsensor  exc sense ctl   sensor
cpad_exc    exc 0     2p
cpad_sense  sense 0   2p
cstray      sense 0   {cstray}

xsub     avdd 0 out1 out2 vcm out ib_sub en enb pre preb subtractor
cout     out 0   5p
.ends gap_copy

.model sensor varactor c0=2.5p cv=2.5p

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------

vavdd    avdd 0      {vdd}
vcm      vcm 0       {vdd/2}
vcmx     vcmx 0      {vdd/2}
vctl     ctl 0       {cx_ctl}

* The run starts 400 ns into a period, inside p2d, so that the operating
* point has exc, ref and sense tied down. Edges are 2 ns through 1 kOhm.
vp1      p1_s 0     pulse(0 {vdd} 100n 2n 2n 238n 500n)
vp1b     p1b_s 0    pulse({vdd} 0 100n 2n 2n 238n 500n)
vp1d     p1d_s 0    pulse(0 {vdd} 115n 2n 2n 213n 500n)
vp1db    p1db_s 0   pulse({vdd} 0 115n 2n 2n 213n 500n)
vp2      p2_s 0     pulse({vdd} 0 90n 2n 2n 258n 500n)
vp2b     p2b_s 0    pulse(0 {vdd} 90n 2n 2n 258n 500n)
vp2d     p2d_s 0    pulse({vdd} 0 80n 2n 2n 283n 500n)
vp2db    p2db_s 0   pulse(0 {vdd} 80n 2n 2n 283n 500n)

* ----------------------------------------------------------------------------
* Two cores, 10 pF on the sense node of the first alone
* ----------------------------------------------------------------------------

xstray   avdd vcm vcmx ctl p1_s p1b_s p1d_s p1db_s p2_s p2b_s p2d_s p2db_s
+        gap_copy cstray=10p
xplain   avdd vcm vcmx ctl p1_s p1b_s p1d_s p1db_s p2_s p2b_s p2d_s p2db_s
+        gap_copy cstray=0

* ----------------------------------------------------------------------------
* Start near the steady state
* ----------------------------------------------------------------------------

* RfCf is 6 to 9 us, so the TIAs start with Cf charged to the expected
* output, Rf*f*(Cs - Cx)*vdd/2. Rf, Cs and Cf are read at the corner on
* replicas that touch nothing else.
xrf_copy    rf_top 0 0         rppd w=1u l=466.8u b=0 m=1
vrf_copy    rf_top 0           1
xcs_copy    cs_top 0           cap_cmim w=40.78u l=40.78u m=1
vcs_copy    cs_top 0           dc 0 ac 1
xcf_copy    cf_top 0           cap_cmim w=70.7u l=70.7u m=8
vcf_copy    cf_top 0           dc 0 ac 1

.ic v(xstray.out1)={vdd/2 + dv} v(xstray.out2)={vdd/2 - dv}
+   v(xstray.xcore.tia1)={vdd/2} v(xstray.xcore.tia2)={vdd/2} v(xstray.sense)={vdd/2}
+   v(xplain.out1)={vdd/2 + dv} v(xplain.out2)={vdd/2 - dv}
+   v(xplain.xcore.tia1)={vdd/2} v(xplain.xcore.tia2)={vdd/2} v(xplain.sense)={vdd/2}

.csparam vdd={vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Rf, Cs and Cf at the corner
* ----------------------------------------------------------------------------

op
let rf = 1/abs(i(vrf_copy))
set rf_value = "$&rf"
ac lin 1 1meg 1meg
let cs = abs(imag(i(vcs_copy)))/(2*pi*1e6)
let cf = abs(imag(i(vcf_copy)))/(2*pi*1e6)
set cs_value = "$&cs"
let tau = $rf_value*real(cf)
set tau_value = "$&tau"
echo "replicas: Rf $rf_value Ohm, Cs $&cs F, Cf $&cf F, RfCf $tau_value s"

* ----------------------------------------------------------------------------
* Cx = 0, then Cx = 5 pF, each from near its steady state
* ----------------------------------------------------------------------------

* S5 opens at each fall of p1 (340 ns into the run, then every 500 ns), S6 at
* the next fall of p2, 250 ns later. Every sample starts at a failing value,
* because a failed measure keeps its old one. Results are kept in variables,
* because each tran opens a plot of its own.
set periods = 6
set first = 17
let window = 400n + $first*500n
set t_from = "$&window"
let window = 400n + 23*500n
set t_to = "$&window"

* The copies start alike. A change of a virtual ground's mean reaches its
* output at once, while the change of the charge per period (out - tia)
* relaxes with RfCf, so that part is divided by the share of a step that
* has settled in the window.
let settled = 1 - $tau_value*(exp(-$t_from/$tau_value) - exp(-$t_to/$tau_value))/($t_to - $t_from)
set settled_value = "$&settled"
echo "share of a step settled in the window: $settled_value"

save xstray.xcore.tia1 xstray.xcore.tia2 xstray.out1 xstray.out2
+    xplain.xcore.tia1 xplain.xcore.tia2 xplain.out1 xplain.out2
set gap_worst = 1e3
set gap_good = 0
set shift_worst = 0
set excursion = 0
set runs_good = 0
foreach control -1 1
  let cx = 2.5e-12 + 2.5e-12*$control
  let expected = $rf_value*2e6*($cs_value - cx)*vdd/2
  set expected_value = "$&expected"
  alterparam dv = $expected_value
  alterparam cx_ctl = $control
  reset
  tran 1n 11.9u 0 5n

  * tracking gap, defined at Cx = 0 with the stray
  if $control = -1
    let gap_worst = 0
    let gap_good = 0
    let k = $first
    while k < 23
      let t_s5 = 340n + k*500n
      let t_s6 = t_s5 + 250n
      let tia1_open = 1e3
      let tia2_open = -1e3
      meas tran tia1_open find v(xstray.xcore.tia1) at=$&t_s5
      meas tran tia2_open find v(xstray.xcore.tia2) at=$&t_s6
      let gap = (tia1_open - tia2_open)*1e3
      echo "period $&k: tia1 $&tia1_open V at S5 opening, tia2 $&tia2_open V at S6 opening, gap $&gap mV"
      if abs(gap) < 100
        let gap_good = gap_good + 1
      end
      if abs(gap) > gap_worst
        let gap_worst = abs(gap)
      end
      let k = k + 1
    end
    set gap_worst = "$&gap_worst"
    set gap_good = "$&gap_good"
  end

  * virtual grounds over the window: mean and largest excursion from vcm
  let excursion = $excursion
  foreach node xstray.xcore.tia1 xstray.xcore.tia2 xplain.xcore.tia1 xplain.xcore.tia2
    let node_max = 1e3
    let node_min = -1e3
    meas tran node_max max v($node) from=$t_from to=$t_to
    meas tran node_min min v($node) from=$t_from to=$t_to
    let high_mv = (node_max - vdd/2)*1e3
    let low_mv = (node_min - vdd/2)*1e3
    echo "control $control $node: from $&low_mv to $&high_mv mV about vcm"
    if abs(high_mv) > excursion
      let excursion = abs(high_mv)
    end
    if abs(low_mv) > excursion
      let excursion = abs(low_mv)
    end
  end
  set excursion = "$&excursion"

  * shift of 0.5*(out2 - out1) caused by the stray
  let stray_tia1 = 1e3
  let stray_tia2 = 1e3
  let plain_tia1 = -1e3
  let plain_tia2 = -1e3
  meas tran stray_tia1 avg v(xstray.xcore.tia1) from=$t_from to=$t_to
  meas tran stray_tia2 avg v(xstray.xcore.tia2) from=$t_from to=$t_to
  meas tran plain_tia1 avg v(xplain.xcore.tia1) from=$t_from to=$t_to
  meas tran plain_tia2 avg v(xplain.xcore.tia2) from=$t_from to=$t_to
  let stray_diff = 0.5*(v(xstray.out2) - v(xstray.out1))
  let plain_diff = 0.5*(v(xplain.out2) - v(xplain.out1))
  let stray_out = 1e3
  let plain_out = -1e3
  meas tran stray_out avg stray_diff from=$t_from to=$t_to
  meas tran plain_out avg plain_diff from=$t_from to=$t_to
  let stray1_mv = (stray_tia1 - vdd/2)*1e3
  let stray2_mv = (stray_tia2 - vdd/2)*1e3
  let plain1_mv = (plain_tia1 - vdd/2)*1e3
  let plain2_mv = (plain_tia2 - vdd/2)*1e3
  echo "control $control: tia1 and tia2 mean $&stray1_mv and $&stray2_mv mV from vcm with the stray, $&plain1_mv and $&plain2_mv mV without"
  let raw_mv = (stray_out - plain_out)*1e3
  let instant_mv = 0.5*((stray_tia2 - plain_tia2) - (stray_tia1 - plain_tia1))*1e3
  let shift_mv = instant_mv + (raw_mv - instant_mv)/$settled_value
  echo "control $control: 0.5*(out2 - out1) moves $&raw_mv mV in the window, $&instant_mv mV of it from the virtual grounds, $&shift_mv mV settled"
  if abs(shift_mv) < 100
    let runs_good = $runs_good + 1
    set runs_good = "$&runs_good"
  end
  if abs(shift_mv) > abs($shift_worst)
    set shift_worst = "$&shift_mv"
  end
end

if $gap_good = $periods
  echo "gap_mv = $gap_worst"
else
  echo "core_gap: a gap sample failed or lies outside 100 mV"
end

* a failed max or min leaves an excursion of 1e6 mV
if $runs_good = 2 & $excursion < 2000
  echo "sense_shift_mv = $shift_worst"
  echo "vg_excursion_mv = $excursion"
else
  echo "core_gap: a shift or an excursion failed, or a shift lies outside 100 mV"
end
.endc

.end
