* current: avdd current of the whole macro in START, running and asleep
* ----------------------------------------------------------------------------
* current.sp    Supply currents for the model's duty cycle
* ----------------------------------------------------------------------------

* Wake at 2 us, START until about 12.75 us, running at Cx = Cs until wake
* falls at 18 us, then asleep. Each current is a time average over whole
* clock periods; the sleep window starts 14 us after wake falls, as in the
* sleep bench.
.param twake  = 2u
.param tsleep = 18u

.include $ROOT/spice/capwake_core.spice
.include $ROOT/spice/capwake.spice
.include $ROOT/benches/fixture.inc

vctl     ctl 0   0

.control
set num_threads=1
save vavdd#branch
tran 2n 42u 0 20n uic
meas tran start avg i(vavdd) from=8u to=12u
meas tran running avg i(vavdd) from=16u to=18u
meas tran asleep avg i(vavdd) from=32u to=42u
let start_ua = -start*1e6
let running_ua = -running*1e6
let sleep_ua = -asleep*1e6
print start_ua
print running_ua
print sleep_ua
.endc

.end
