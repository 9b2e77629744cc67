* ----------------------------------------------------------------------------
* fixture.inc    Supplies, sequencer and sensor around the macro
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every run starts from a power-on ramp with the initial conditions at zero,
* because the latches of the level shifters and the phase generator leave
* ngspice's operating point without a solution. The 1.2 V supply comes up
* first, so the level shifters follow their inputs while avdd rises instead of
* resolving from a metastable start.
vavdd    avdd 0      pwl(0 0 0.5u 0 1.5u {vdd})
vdvdd    dvdd 0      pwl(0 0 0.5u {vddl})
vbench   bench_vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})

* Rf·Cf at its slowest corner (ss, res and cap wcs, 125 C) with Cf = 60 pF;
* every settling window of the whole-macro benches is a multiple of it. Each
* settled value is extrapolated from three tfit averages before the end of
* its window (capwake.measure.settled), so a window only has to outlast the
* subtracter and filter poles, not Rf·Cf itself.
.param tau    = 8.9u
.param tfit   = 3u
.param tstart = {twake + 11u}

* ----------------------------------------------------------------------------
* Speed settings of the whole-macro runs
* ----------------------------------------------------------------------------

* On top of gear and xtrtol=7 from signoff/capwake.toml: a charge tolerance
* of 0.1 fC lets the fF nodes of the phase generator take longer steps after
* each edge, and reltol 2e-3 with vntol 10 uV ends Newton sooner. Against
* reltol 1e-4 they move out by 0.5 mV at most at each corner and halve the
* cost (doc/verification.rst, section 3); chgtol 1e-12 stops at power-up
* with "timestep too small".
.option reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* ----------------------------------------------------------------------------
* Bias source, a PMOS mirror that stays on in sleep
* ----------------------------------------------------------------------------

* The reference branch runs from its own supply, so only the output
* device's current is counted on avdd.
ibref    bench_gate 0 10u
xbref    bench_gate bench_gate bench_vdd bench_vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
xbout    ibias bench_gate avdd avdd                sg13_hv_pmos w=4u l=2u ng=1 m=1

* gate line decoupling of a real mirror
cbench   bench_gate bench_vdd  2p

* ----------------------------------------------------------------------------
* Sequencer in Icarus
* ----------------------------------------------------------------------------

vclk     clk 0   pulse(0 {vddl} 250n 1n 1n 249n 500n)
vrst     rst_n 0 pwl(0 {vddl} 20n {vddl} 21n 0 100n 0 101n {vddl})
vwake    wake 0  pwl(0 0 {twake} 0 {twake+1n} {vddl} {tsleep} {vddl} {tsleep+1n} 0)

aseq_in  [clk rst_n wake] [clk_d rst_n_d wake_d] seq_adc
aseq     [clk_d rst_n_d wake_d] [clk_run_d enable_d precharge_d ready_d] seq_vlog
aseq_out [clk_run_d enable_d precharge_d ready_d] [clk_run_s enable_s precharge_s ready] seq_dac

.model seq_adc  adc_bridge(in_low={0.4*vddl} in_high={0.6*vddl} rise_delay=10p fall_delay=10p)
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sequencer"]
.model seq_dac  dac_bridge(out_low=0 out_high={vddl} t_rise=1n t_fall=1n)

* logic output drivers
rclk_run  clk_run_s clk_run       1k
renable   enable_s enable         1k
rpre      precharge_s precharge   1k

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------

xdut     avdd dvdd 0 ibias clk_run enable precharge exc sense out    capwake
cout     out 0   5p

* pad and package of the two sensor pins
cpad_exc    exc 0     2p
cpad_sense  sense 0   2p

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------

nsensor  exc sense ctl   sensor
.model sensor varactor c0=2.5p cv=2.5p
