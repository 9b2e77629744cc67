* midsupply_loop: vcmx error at the opening of S2 and S4, vcm step at the plate edges
* ----------------------------------------------------------------------------
* midsupply_loop.sp    Plate and TIA kicks on vcmx and vcm
* ----------------------------------------------------------------------------

* Two copies wake from power-down through a precharge and then run the
* phases, one with the largest positive vcmx kick (Cx = 5 pF and 10 pF on
* exc) and one with the negative kick (Cx = 0, no stray), which also drives
* the TIA1 virtual ground furthest down at the phase-1 plate edge.

.include $ROOT/spice/capwake_core.spice
.include $ROOT/benches/plates.inc

.param tphase = 4u
.param tedge  = 0.3n

.csparam vdd={vdd}
.csparam tphase={tphase}

* ----------------------------------------------------------------------------
* Supplies and bench bias source
* ----------------------------------------------------------------------------

vavdd    avdd 0         {vdd}
vbench   bench_vdd 0    {vdd}

ibref    bench_gate 0   10u
xbref    bench_gate bench_gate bench_vdd bench_vdd   sg13_hv_pmos w=4u l=2u ng=1 m=1
cbench   bench_gate bench_vdd   2p
xbout_a  ibias_a bench_gate avdd avdd                sg13_hv_pmos w=4u l=2u ng=1 m=1
xbout_b  ibias_b bench_gate avdd avdd                sg13_hv_pmos w=4u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Enable, precharge and phases through 1 kOhm
* ----------------------------------------------------------------------------

* Precharge holds p2d high until the phases start at tphase, then the
* period runs p1 0 to 240 ns, p1d 15 to 230 ns, p2 250 to 490 ns and
* p2d 265 to 480 ns. The phase generator's drivers load only switch gates,
* so their edges take about 0.3 ns.
ven      en_drive 0     pwl(0 0 0.5u 0 0.502u {vdd})
venb     enb_drive 0    pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vpre     pre_drive 0    pwl(0 {vdd} {tphase-10n} {vdd} {tphase-8n} 0)
vpreb    preb_drive 0   pwl(0 0 {tphase-10n} 0 {tphase-8n} {vdd})
vp1      p1_drive 0     pulse(0 {vdd} {tphase} {tedge} {tedge} {240n-tedge} 500n)
vp1b     p1b_drive 0    pulse({vdd} 0 {tphase} {tedge} {tedge} {240n-tedge} 500n)
vp1d     p1d_drive 0    pulse(0 {vdd} {tphase+15n} {tedge} {tedge} {215n-tedge} 500n)
vp1db    p1db_drive 0   pulse({vdd} 0 {tphase+15n} {tedge} {tedge} {215n-tedge} 500n)
vp2      p2_drive 0     pulse(0 {vdd} {tphase+250n} {tedge} {tedge} {240n-tedge} 500n)
vp2b     p2b_drive 0    pulse({vdd} 0 {tphase+250n} {tedge} {tedge} {240n-tedge} 500n)
vp2d     p2d_drive 0    pulse({vdd} 0 {tphase-20n} {tedge} {tedge} {285n-tedge} 500n)
vp2db    p2db_drive 0   pulse(0 {vdd} {tphase-20n} {tedge} {tedge} {285n-tedge} 500n)

ren      en_drive en        1k
renb     enb_drive enb      1k
rpre     pre_drive pre      1k
rpreb    preb_drive preb    1k
rp1      p1_drive p1        1k
rp1b     p1b_drive p1b      1k
rp1d     p1d_drive p1d      1k
rp1db    p1db_drive p1db    1k
rp2      p2_drive p2        1k
rp2b     p2b_drive p2b      1k
rp2d     p2d_drive p2d      1k
rp2db    p2db_drive p2db    1k

* ----------------------------------------------------------------------------
* Positive kick: Cx = 5 pF, 10 pF on exc
* ----------------------------------------------------------------------------

xbias_a  avdd 0 ibias_a en enb tia1_a tia2_a sub_a mid_a      bias
xmid_a   avdd 0 vcm_a vcmx_a mid_a en enb                     midsupply
xload_a  avdd 0 vcm_a vcmx_a tia1_a tia2_a sub_a en enb pre preb
+        p1 p1b p1d p1db p2 p2b p2d p2db out1_a out2_a out_a  midsupply_load cx=5p cstray=10p

* ----------------------------------------------------------------------------
* Negative kick: Cx = 0, no stray
* ----------------------------------------------------------------------------

xbias_b  avdd 0 ibias_b en enb tia1_b tia2_b sub_b mid_b      bias
xmid_b   avdd 0 vcm_b vcmx_b mid_b en enb                     midsupply
xload_b  avdd 0 vcm_b vcmx_b tia1_b tia2_b sub_b en enb pre preb
+        p1 p1b p1d p1db p2 p2b p2d p2db out1_b out2_b out_b  midsupply_load cx=0 cstray=0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vcm_a) v(vcmx_a) v(vcm_b) v(vcmx_b)

* 20 periods after the precharge, the last one measured
let start = tphase + 19*500n
let stop = start + 515n
tran 1n $&stop $&start 5n

* vcmx error when S2 and S4 start to open, at 480 ns of the period
let error_a = v(vcmx_a) - v(vcm_a)
let error_b = v(vcmx_b) - v(vcm_b)
let opening = start + 480n
let open_a = 1
let open_b = 1
meas tran open_a find error_a at=$&opening > /dev/null
meas tran open_b find error_b at=$&opening > /dev/null
if abs(open_a) lt 0.5 & abs(open_b) lt 0.5
  let error_a_mv = open_a*1e3
  let error_b_mv = open_b*1e3
  let worst_mv = abs(error_a_mv)
  if abs(error_b_mv) gt worst_mv
    let worst_mv = abs(error_b_mv)
  end
  echo "vcmx - vcm at the opening: $&error_a_mv mV positive kick, $&error_b_mv mV negative kick"
  echo "vcmx_error_mv = $&worst_mv"
else
  echo "midsupply_loop: no vcmx error at the opening of S2 and S4"
end

* vcm step, the largest distance from the period's mean in the 250 ns after
* the phase-1 plate edge (15 ns) and after the phase-2 plate edge (265 ns)
let edge1 = start + 15n
let edge2 = start + 265n
let edge3 = start + 515n
let vcm_step_mv = -1
let found = 0
foreach copy a b
  let mean = -1
  meas tran mean avg v(vcm_$copy) from=$&edge1 to=$&edge3 > /dev/null
  let distance = abs(v(vcm_$copy) - mean)
  let after1 = -1
  let after2 = -1
  meas tran after1 max distance from=$&edge1 to=$&edge2 > /dev/null
  meas tran after2 max distance from=$&edge2 to=$&edge3 > /dev/null
  if mean gt 0 & after1 ge 0 & after2 ge 0
    let after1_mv = after1*1e3
    let after2_mv = after2*1e3
    echo "vcm step of copy $copy: $&after1_mv mV after the phase-1 edge, $&after2_mv mV after the phase-2 edge"
    if after1_mv gt vcm_step_mv
      let vcm_step_mv = after1_mv
    end
    if after2_mv gt vcm_step_mv
      let vcm_step_mv = after2_mv
    end
    let found = found + 1
  end
end
if found = 2
  echo "vcm_step_mv = $&vcm_step_mv"
else
  echo "midsupply_loop: no vcm step after the plate edges"
end
.endc

.end
