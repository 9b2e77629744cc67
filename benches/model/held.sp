* held: analog blocks held in phase 1 for the model
* ----------------------------------------------------------------------------
* held.sp    Reference levels, TIA offsets and output noise in phase 1
* ----------------------------------------------------------------------------

* The clocked blocks are left out and the switches are held in phase 1, as
* in the noise bench, so an operating point exists and is the active one.

.include $ROOT/spice/capwake_core.spice

vavdd    avdd 0      {vdd}
vbench   bench_vdd 0 {vdd}
ibref    bench_gate 0 10u
xbref    bench_gate bench_gate bench_vdd bench_vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xbout    ibias bench_gate avdd avdd                sg13_hv_pmos w=4u l=2u ng=1 m=1

* control lines held in phase 1
von      on 0   {vdd}
voff     off 0  0

xbias    avdd 0 ibias on off ib_tia1 ib_tia2 ib_sub ib_mid         bias
xmid     avdd 0 vcm vcmx ib_mid on off                             midsupply
xcore    avdd 0 vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        on off off on on off on off off on off on                 capwake_core
xsub     avdd 0 out1 out2 vcm out ib_sub on off off on             subtractor
cout     out 0   5p
cpad_exc    exc 0     2p
cpad_sense  sense 0   2p

* sensor at Cx = Cs
vctl     ctl 0   dc 0 ac 1
nsensor  exc sense ctl   sensor
.model sensor varactor c0=2.5p cv=2.5p

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vcmx_v = v(vcmx)
let out1_v = v(out1)
let out2_v = v(out2)
let out_v = v(out)
let held_ua = -i(vavdd)*1e6
print vcm_v
print vcmx_v
print out1_v
print out2_v
print out_v
print held_ua

noise v(out) vctl dec 20 1 1k
setplot noise2
let onoise_v = onoise_total
print onoise_v
.endc

.end
