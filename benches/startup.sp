* startup: bias branches and Vdd/2 from power-down
* ----------------------------------------------------------------------------
* startup.sp    Bias and Vdd/2 start-up from power-down
* ----------------------------------------------------------------------------

.include $ROOT/spice/capwake_core.spice
.include $ROOT/benches/plates.inc

.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supplies and bench bias source
* ----------------------------------------------------------------------------

vavdd    avdd 0         {vdd}
vbench   bench_vdd 0    {vdd}

* The reference branch runs from its own supply and the output device stays
* on in power-down, as on the tester.
ibref    bench_gate 0   10u
xbref    bench_gate bench_gate bench_vdd bench_vdd   sg13_hv_pmos w=4u l=2u ng=1 m=1
xbout    ibias bench_gate avdd avdd                  sg13_hv_pmos w=4u l=2u ng=1 m=1
cbench   bench_gate bench_vdd   2p

* ----------------------------------------------------------------------------
* Enable from the level shifter
* ----------------------------------------------------------------------------

ven      en_drive 0     pwl(0 0 2u 0 2.001u {vdd})
venb     enb_drive 0    pwl(0 {vdd} 2u {vdd} 2.001u 0)
ren      en_drive en    1k
renb     enb_drive enb  1k
cen      en 0           2p
cenb     enb 0          2p

* ----------------------------------------------------------------------------
* Bias cell and its consumers, held as in START
* ----------------------------------------------------------------------------

xbias    avdd 0 ibias en enb ib_tia1 ib_tia2 ib_sub ib_mid   bias

* Each branch is read through its own ammeter.
vtia1    ib_tia1 load1  0
vtia2    ib_tia2 load2  0
vsub     ib_sub load3   0
vmid     ib_mid load4   0

xmid     avdd 0 vcm vcmx load4 en enb   midsupply

* Precharge parks the plates on vcmx and the sense node on vcm, with both
* TIAs as followers.
vhigh    high 0         {vdd}
vlow     low 0          0
xload    avdd 0 vcm vcmx load1 load2 load3 en enb high low
+        low high low high low high high low
+        out1 out2 out  midsupply_load cx=5p cstray=10p

* ----------------------------------------------------------------------------
* Start-up times
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(en) v(vcm) v(vcmx) i(vtia1) i(vtia2) i(vsub) i(vmid)
tran 2n 16u

let half = vdd/2
let ten = -1
meas tran ten when v(en)=half rise=1 > /dev/null

* final values from the last microsecond
let ifinal1 = 0
let ifinal2 = 0
let ifinal3 = 0
let ifinal4 = 0
let vcm_final = -1
let vcmx_final = -1
meas tran ifinal1 avg i(vtia1) from=15u to=16u > /dev/null
meas tran ifinal2 avg i(vtia2) from=15u to=16u > /dev/null
meas tran ifinal3 avg i(vsub) from=15u to=16u > /dev/null
meas tran ifinal4 avg i(vmid) from=15u to=16u > /dev/null
meas tran vcm_final avg v(vcm) from=15u to=16u > /dev/null
meas tran vcmx_final avg v(vcmx) from=15u to=16u > /dev/null

* A branch counts as settled from the last time it leaves the 5% band.
let error1 = abs(i(vtia1)/ifinal1 - 1)
let error2 = abs(i(vtia2)/ifinal2 - 1)
let error3 = abs(i(vsub)/ifinal3 - 1)
let error4 = abs(i(vmid)/ifinal4 - 1)
let vcm_error = abs(v(vcm) - vcm_final)
let vcmx_error = abs(v(vcmx) - vcmx_final)
let tsettle1 = -1
let tsettle2 = -1
let tsettle3 = -1
let tsettle4 = -1
let tvcm = -1
let tvcmx = -1
meas tran tsettle1 when error1=0.05 cross=last > /dev/null
meas tran tsettle2 when error2=0.05 cross=last > /dev/null
meas tran tsettle3 when error3=0.05 cross=last > /dev/null
meas tran tsettle4 when error4=0.05 cross=last > /dev/null
meas tran tvcm when vcm_error=1m cross=last > /dev/null
meas tran tvcmx when vcmx_error=1m cross=last > /dev/null

let currents_ok = ifinal1 lt -9u & ifinal2 lt -9u & ifinal3 lt -9u & ifinal4 lt -9u
let times_ok = ten gt 0 & tsettle1 gt 0 & tsettle2 gt 0 & tsettle3 gt 0 & tsettle4 gt 0
let vcm_ok = ten gt 0 & tvcm gt 0 & vcm_final gt 0 & tvcmx gt 0 & vcmx_final gt 0
echo "branch currents $&ifinal1 $&ifinal2 $&ifinal3 $&ifinal4 A"
if currents_ok & times_ok
  let tlast = tsettle1
  if tsettle2 gt tlast
    let tlast = tsettle2
  end
  if tsettle3 gt tlast
    let tlast = tsettle3
  end
  if tsettle4 gt tlast
    let tlast = tsettle4
  end
  let bias_us = (tlast - ten)*1e6
  echo "bias_us = $&bias_us"
else
  echo "startup: a bias branch has no final current or no settling time"
end
if vcm_ok
  let vcm_us = (tvcm - ten)*1e6
  let vcmx_us = (tvcmx - ten)*1e6
  echo "vcm_us = $&vcm_us"
  echo "vcmx_us = $&vcmx_us"
else
  echo "startup: vcm or vcmx has no settling time"
end
.endc

.end
