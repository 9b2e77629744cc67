* core_gap: virtual-ground gap of the two TIAs at Cx = 0
* ----------------------------------------------------------------------------
* core_gap.sp    TIA virtual-ground gap at the sense-switch openings
* ----------------------------------------------------------------------------

.param dv = 0

.include $ROOT/spice/capwake_core.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vavdd    avdd 0      {vdd}
vcm      vcm 0       {vdd/2}
vcmx     vcmx 0      {vdd/2}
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

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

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
rp1      p1_s p1       1k
rp1b     p1b_s p1b     1k
rp1d     p1d_s p1d     1k
rp1db    p1db_s p1db   1k
rp2      p2_s p2       1k
rp2b     p2b_s p2b     1k
rp2d     p2d_s p2d     1k
rp2db    p2db_s p2db   1k

* ----------------------------------------------------------------------------
* Core, sensor at Cx = 0, strays and the subtracter as load
* ----------------------------------------------------------------------------

xcore    avdd 0 vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db        capwake_core

vctl     ctl 0   -1
nsensor  exc sense ctl   sensor
.model sensor varactor c0=2.5p cv=2.5p
cpad_exc    exc 0     2p
cpad_sense  sense 0   2p
cstray      sense 0   10p

xsub     avdd 0 out1 out2 vcm out ib_sub en enb pre preb subtractor
cout     out 0   5p

* ----------------------------------------------------------------------------
* Start near the steady state
* ----------------------------------------------------------------------------

* RfCf is 7 to 9 us, so the TIAs start with Cf charged to the expected
* output, Rf*f*Cs*vdd/2. Rf and Cs are read at the corner on replicas
* that touch nothing else.
xrf_copy    rf_top 0 0         rppd w=1u l=466.8u b=0 m=1
vrf_copy    rf_top 0           1
xcs_copy    cs_top 0           cap_cmim w=40.78u l=40.78u m=1
vcs_copy    cs_top 0           dc 0 ac 1

.ic v(out1)={vdd/2 + dv} v(out2)={vdd/2 - dv}
+   v(xcore.tia1)={vdd/2} v(xcore.tia2)={vdd/2} v(sense)={vdd/2}

.csparam vdd={vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Rf and Cs at the corner
* ----------------------------------------------------------------------------

op
let rf = 1/abs(i(vrf_copy))
set rf_value = "$&rf"
ac lin 1 1meg 1meg
let cs = abs(imag(i(vcs_copy)))/(2*pi*1e6)
let expected = $rf_value*2e6*real(cs)*vdd/2
set expected_value = "$&expected"
echo "replicas: Rf $rf_value Ohm, Cs $&cs F, expected output step $expected_value V"
alterparam dv = $expected_value
reset

* ----------------------------------------------------------------------------
* Run and sample at the openings of S5 and S6
* ----------------------------------------------------------------------------

save xcore.tia1 xcore.tia2 out1 out2
tran 1n 12.1u 0 5n

* S5 opens at each fall of p1 (340 ns into the run, then every 500 ns), S6
* at the next fall of p2, 250 ns later. Every sample starts at a failing
* value, because a failed measure keeps its old one.
let periods = 6
let first = 23 - periods
let worst = 0
let good = 0
let k = first
while k < 23
  let t_s5 = 340n + k*500n
  let t_s6 = t_s5 + 250n
  let tia1_open = 1e3
  let tia2_open = -1e3
  meas tran tia1_open find v(xcore.tia1) at=$&t_s5
  meas tran tia2_open find v(xcore.tia2) at=$&t_s6
  let gap = (tia1_open - tia2_open)*1e3
  echo "period $&k: tia1 $&tia1_open V at S5 opening, tia2 $&tia2_open V at S6 opening, gap $&gap mV"
  if abs(gap) < 100
    let good = good + 1
  end
  if abs(gap) > worst
    let worst = abs(gap)
  end
  let k = k + 1
end
let last = length(time) - 1
let out1_end = v(out1)[last]
let out2_end = v(out2)[last]
echo "outputs at the end: out1 $&out1_end V, out2 $&out2_end V"

if good = periods
  echo "gap_mv = $&worst"
else
  echo "core_gap: a sample failed or lies outside 100 mV"
end
.endc

.end
