* stress: device voltages and junctions over a wake, running and sleep
* ----------------------------------------------------------------------------
* stress.sp    Whole macro through wake, a few periods and sleep
* ----------------------------------------------------------------------------

* wake at 2 us, START ends near 13 us, four microseconds of running, then wake
* falls and the macro is left in sleep for three microseconds
.param twake  = 2u
.param tsleep = 17u

.include $ROOT/spice/capwake_core.spice
.include $ROOT/spice/capwake.spice
.include $ROOT/benches/fixture.inc

* Cx = 0 at vsense = -1, 5 pF at +1
vctl     ctl 0   {vsense}

* Every node is saved, from the end of the supply ramp on. The power-on
* ramp itself is no edge of enable and is left out of the raw file.
.control
set num_threads=1
tran 2n 20u 1.6u 20n uic
write stress.raw
.endc

.end
