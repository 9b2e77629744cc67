* startup: bias branches and Vdd/2 from power-down, and back into sleep
* ----------------------------------------------------------------------------
* startup.sp    Bias and Vdd/2 start-up from power-down
* ----------------------------------------------------------------------------

.param trise = 2u
.param tfall = 16u

.include $ROOT/spice/capwake_core.spice
.include $ROOT/benches/plates.inc

* Tight tolerances, as in the stress bench, so that the sub-nanosecond
* spikes at the enable edges reach the junction figure.
.option reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15

.csparam vdd={vdd}
.csparam trise={trise}
.csparam tfall={tfall}

* ----------------------------------------------------------------------------
* Supplies and bench bias source
* ----------------------------------------------------------------------------

* A power-on ramp with the initial conditions at zero, as in the whole-macro
* benches: an operating point of the powered-down cells leaves the floating
* wells of the TIA input pairs half a volt under vss, a state that a chip
* never reaches.
vavdd    avdd 0         pwl(0 0 0.5u 0 1.5u {vdd})
vbench   bench_vdd 0    pwl(0 0 0.5u 0 1.5u {vdd})

* The reference branch runs from its own supply and the output device stays
* on in power-down, as on the tester.
ibref    bench_gate 0   10u
xbref    bench_gate bench_gate bench_vdd bench_vdd   sg13_hv_pmos w=4u l=2u ng=1 m=1
xbout    ibias bench_gate avdd avdd                  sg13_hv_pmos w=4u l=2u ng=1 m=1
cbench   bench_gate bench_vdd   2p

* ----------------------------------------------------------------------------
* Enable from the level shifter
* ----------------------------------------------------------------------------

ven      en_drive 0     pwl(0 0 {trise} 0 {trise+1n} {vdd} {tfall} {vdd} {tfall+1n} 0)
venb     enb_drive 0    pwl(0 0 0.5u 0 1.5u {vdd} {trise} {vdd} {trise+1n} 0 {tfall} 0 {tfall+1n} {vdd})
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

* Precharge follows enable, as from SLEEP to START and back: it parks the
* plates on vcmx and the sense node on vcm, with both TIAs as followers.
vhigh    high 0         {vdd}
vlow     low 0          0
xload    avdd 0 vcm vcmx load1 load2 load3 en enb en enb
+        low high low high low high en enb
+        out1 out2 out  midsupply_load cx=5p cstray=10p

* ----------------------------------------------------------------------------
* Start-up times
* ----------------------------------------------------------------------------

.control
set num_threads=1

* every node voltage goes to the raw file for the junction check, from the
* end of the supply ramp on
save all
tran 2n 20u 1.6u 20n uic
write startup.raw

let half = vdd/2
let ten = -1
let tdis = -1
meas tran ten when v(en)=half rise=1 > /dev/null
meas tran tdis when v(en)=half fall=1 > /dev/null

* final values from the last microsecond before the fall of enable
let settled = tfall - 1u
let ifinal1 = 0
let ifinal2 = 0
let ifinal3 = 0
let ifinal4 = 0
let vcm_final = -1
let vcmx_final = -1
meas tran ifinal1 avg i(vtia1) from=$&settled to=$&tfall > /dev/null
meas tran ifinal2 avg i(vtia2) from=$&settled to=$&tfall > /dev/null
meas tran ifinal3 avg i(vsub) from=$&settled to=$&tfall > /dev/null
meas tran ifinal4 avg i(vmid) from=$&settled to=$&tfall > /dev/null
meas tran vcm_final avg v(vcm) from=$&settled to=$&tfall > /dev/null
meas tran vcmx_final avg v(vcmx) from=$&settled to=$&tfall > /dev/null

* A branch counts as settled from the last time it leaves the 5% band
* before the fall of enable.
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
meas tran tsettle1 when error1=0.05 cross=last to=$&tfall > /dev/null
meas tran tsettle2 when error2=0.05 cross=last to=$&tfall > /dev/null
meas tran tsettle3 when error3=0.05 cross=last to=$&tfall > /dev/null
meas tran tsettle4 when error4=0.05 cross=last to=$&tfall > /dev/null
meas tran tvcm when vcm_error=1m cross=last to=$&tfall > /dev/null
meas tran tvcmx when vcmx_error=1m cross=last to=$&tfall > /dev/null

* largest excursion of vcm above its final value while enabled
let vcm_peak = -1
meas tran vcm_peak max v(vcm) from=$&trise to=$&tfall > /dev/null

* every branch and both outputs back near zero at the end of the sleep
let tend = tfall + 3.9u
let ioff = 1
let vcm_off = 1
let vcmx_off = 1
let imid = abs(i(vmid))
meas tran ioff max imid from=$&tend to=20u > /dev/null
meas tran vcm_off max v(vcm) from=$&tend to=20u > /dev/null
meas tran vcmx_off max v(vcmx) from=$&tend to=20u > /dev/null

let currents_ok = ifinal1 lt -9u & ifinal2 lt -9u & ifinal3 lt -9u & ifinal4 lt -9u
let times_ok = ten gt 0 & tdis gt ten & tsettle1 gt 0 & tsettle2 gt 0 & tsettle3 gt 0 & tsettle4 gt 0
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
if vcm_ok & vcm_peak gt 0
  let vcm_overshoot_mv = (vcm_peak - vcm_final)*1e3
  echo "vcm_overshoot_mv = $&vcm_overshoot_mv"
else
  echo "startup: no vcm peak after the rise of enable"
end
echo "in sleep: $&ioff A into the midsupply bias pin, vcm $&vcm_off V, vcmx $&vcmx_off V"
.endc

.end
