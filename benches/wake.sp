* wake: whole macro from power-down to a settled read, then each stray
* ----------------------------------------------------------------------------
* wake.sp    Wake, settling, ripple, ready, power and strays
* ----------------------------------------------------------------------------

.param twake  = 2u
.param tsleep = 1
.param tavg   = 2u

.include $ROOT/spice/capwake_core.spice
.include $ROOT/spice/capwake.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------

* The base window ends 60 us after wake, once out is inside the 10 mV
* settling band at every corner (57.6 us at slow_cold in run S3), so that
* settle_us is read from the waveform. The exc stray moves out by under
* 1 mV and the sense stray by up to 15 mV; each window outlasts the faster
* poles before the fit (doc/verification.rst, section 2).
.param tbase  = {tstart + 5.5*tau}
.param texc   = {tbase + 2.5*tau}
.param tsense = {texc + 3.5*tau}

* ----------------------------------------------------------------------------
* Sensor and strays
* ----------------------------------------------------------------------------

* Cx = 0 at vsense = -1, 5 pF at +1
vctl     ctl 0   {vsense}

* 10 pF on exc from tbase to texc, then 10 pF on sense to the end. Each stray
* waits at mid-supply, so that closing its switch kicks neither plate. It starts
* there too, because its 10 MOhm wait takes 100 us to charge it.
cstray_exc    exc_stray 0     10p   ic={vdd/2}
cstray_sense  sense_stray 0   10p   ic={vdd/2}
sexc          exc exc_stray     exc_on 0     stray_switch
ssense        sense sense_stray sense_on 0   stray_switch
vexc_on       exc_on 0     pwl(0 0 {tbase} 0 {tbase+10n} 1 {texc} 1 {texc+10n} 0)
vsense_on     sense_on 0   pwl(0 0 {texc} 0 {texc+10n} 1)
.model stray_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

vhalf         half 0      {vdd/2}
rexc_wait     exc_stray half     10meg
rsense_wait   sense_stray half   10meg

.csparam p_vdd={vdd}
.csparam p_vddl={vddl}
.csparam p_vsense={vsense}
.csparam p_twake={twake}
.csparam p_tavg={tavg}
.csparam p_tfit={tfit}
.csparam p_tau={tau}
.csparam p_tbase={tbase}
.csparam p_texc={texc}
.csparam p_tsense={tsense}

.control
set num_threads=1
save out ready vavdd#branch
tran 2n $&p_tsense 0 20n uic

let iavdd = i(vavdd)
let vdd = 0*time + p_vdd
let vddl = 0*time + p_vddl
let vsense = 0*time + p_vsense
let twake = 0*time + p_twake
let tavg = 0*time + p_tavg
let tfit = 0*time + p_tfit
let tau = 0*time + p_tau
let tbase = 0*time + p_tbase
let texc = 0*time + p_texc
let tsense = 0*time + p_tsense
set wr_singlescale
set wr_vecnames
wrdata wake.dat out ready iavdd vdd vddl vsense twake tavg tfit tau tbase texc tsense
.endc

.end
