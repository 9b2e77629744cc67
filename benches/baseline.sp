* baseline: untrimmed output at Cx = Cs, then with 10 pF on sense
* ----------------------------------------------------------------------------
* baseline.sp    Offset at Cx = Cs and its sense-stray shift
* ----------------------------------------------------------------------------

* The sense-stray shift grows with the TIA offset difference (2.4 dVos at tt),
* so it is taken on the same mismatch samples as the offset.

.param twake  = 2u
.param tsleep = 1

.include $ROOT/spice/capwake_core.spice
.include $ROOT/spice/capwake.spice
.include $ROOT/benches/fixture.inc

* ----------------------------------------------------------------------------
* Windows
* ----------------------------------------------------------------------------

* Both rows run at the typical corner alone, so the windows follow Rf·Cf
* there. The precharged output starts at Vdd/2 and only the offset (within
* 20 mV) settles; the shift of up to 15 mV then follows. Neither moves enough
* for its own steps to give a time constant, so each settled value is
* extrapolated with Rf·Cf at tt, after the subtracter and filter poles.
.param tau_typical = 7.2u
.param stop_base   = {tstart + 3*tau_typical}
.param stop_stray  = {stop_base + 3*tau_typical}

* ----------------------------------------------------------------------------
* Sensor and stray
* ----------------------------------------------------------------------------

* Cx = 2.5 pF
vctl     ctl 0   0

* 10 pF on sense from stop_base, waiting at mid-supply until then. It starts
* there too, because its 10 MOhm wait takes 100 us to charge it.
vhalf         half 0      {vdd/2}
cstray_sense  sense_stray 0   10p   ic={vdd/2}
rsense_wait   sense_stray half   10meg
ssense        sense sense_stray sense_on 0   stray_switch
vsense_on     sense_on 0   pwl(0 0 {stop_base} 0 {stop_base+10n} 1)
.model stray_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.csparam p_vdd={vdd}
.csparam p_tfit={tfit}
.csparam p_tau={tau_typical}
.csparam p_stop_base={stop_base}
.csparam p_stop_stray={stop_stray}

.control
set num_threads=1
save out
tran 2n $&p_stop_stray 0 20n uic

let vdd = 0*time + p_vdd
let tfit = 0*time + p_tfit
let tau = 0*time + p_tau
let stop_base = 0*time + p_stop_base
let stop_stray = 0*time + p_stop_stray
set wr_singlescale
set wr_vecnames
wrdata baseline.dat out vdd tfit tau stop_base stop_stray
.endc

.end
