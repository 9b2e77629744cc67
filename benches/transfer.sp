* transfer: five-point transfer of the whole macro from power-down
* ----------------------------------------------------------------------------
* transfer.sp    Sensitivity and end-point linearity
* ----------------------------------------------------------------------------

.param twake  = 2u
.param tsleep = 1

.include $ROOT/spice/capwake_core.spice
.include $ROOT/spice/capwake.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Steps of Cx
* ----------------------------------------------------------------------------

* Cx steps 2.5, 1.25, 0, 3.75, 5 pF. The run starts at Cx = Cs, where the
* precharged output already sits within the offset of its final value, and
* the one long jump (0 to 3.75 pF) is taken once. Each window outlasts the
* subtracter and filter poles of its step before the settled value is
* extrapolated; against runs settled about 1.6 times as long, the points
* move by 0.3 mV at most, at ss, 125 C, where Rf·Cf reaches 9.0 us
* (doc/verification.rst, section 3).
.param stop1 = {tstart + 3.5*tau}
.param stop2 = {stop1 + 4*tau}
.param stop3 = {stop2 + 4*tau}
.param stop4 = {stop3 + 4.5*tau}
.param stop5 = {stop4 + 4*tau}

vctl     ctl 0   pwl(0 0 {stop1} 0 {stop1+0.1u} -0.5 {stop2} -0.5 {stop2+0.1u} -1
+                    {stop3} -1 {stop3+0.1u} 0.5 {stop4} 0.5 {stop4+0.1u} 1)

.csparam p_tfit={tfit}
.csparam p_tau={tau}
.csparam p_stop1={stop1}
.csparam p_stop2={stop2}
.csparam p_stop3={stop3}
.csparam p_stop4={stop4}
.csparam p_stop5={stop5}

.control
set num_threads=1
save out
tran 2n $&p_stop5 0 20n uic

let tfit = 0*time + p_tfit
let tau = 0*time + p_tau
let stop1 = 0*time + p_stop1
let stop2 = 0*time + p_stop2
let stop3 = 0*time + p_stop3
let stop4 = 0*time + p_stop4
let stop5 = 0*time + p_stop5
let cx1 = 0*time + 2.5
let cx2 = 0*time + 1.25
let cx3 = 0*time + 0
let cx4 = 0*time + 3.75
let cx5 = 0*time + 5
set wr_singlescale
set wr_vecnames
wrdata transfer.dat out tfit tau stop1 stop2 stop3 stop4 stop5 cx1 cx2 cx3 cx4 cx5
.endc

.end
