* stress: device voltages and junctions over a wake, running and sleep
* ----------------------------------------------------------------------------
* stress.sp    Whole macro through wake, a few periods and sleep
* ----------------------------------------------------------------------------

* wake at 2 us, START ends near 13 us, four microseconds of running, then wake
* falls and the macro is left in sleep for five microseconds, long enough for
* floating wells to drift
.param twake  = 2u
.param tsleep = 17u

.include $ROOT/spice/capwake_core.spice
.include $ROOT/spice/capwake.spice
.include $ROOT/benches/fixture.inc

* Cx = 0 at vsense = -1, 5 pF at +1
vctl     ctl 0   {vsense}

* The fixture's speed settings step over the sub-nanosecond spikes at the
* clock and enable edges and let floating stack nodes drift, so this bench
* restores tight tolerances. Against trtol 1 they move no figure by more
* than 3 mV (doc/verification.rst, section 3).
.option reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15

* Every node is saved, from the end of the supply ramp on. The power-on
* ramp itself is no edge of enable and is left out of the raw file.
.control
set num_threads=1
tran 2n 22u 1.6u 20n uic
write stress.raw
.endc

.end
