* opamp: TIA opamp for the model, virtual-ground error and GBW
* ----------------------------------------------------------------------------
* opamp.sp    TIA opamp's DC error over its swing, and its GBW
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/opamp.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vavdd    avdd 0      {vdd}
vcm      vcm 0       {vdd/2}
ven      en 0        {vdd}
venb     enb 0       0

* ibias pulled by an NMOS mirror, as from the bias cell
vref     ref_vdd 0   {vdd}
ibref    ref_vdd bias_gate 10u
xbref    bias_gate bias_gate 0 0   sg13_hv_nmos w=4u l=2u ng=1 m=1
xbout    ibias bias_gate 0 0       sg13_hv_nmos w=4u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Opamp with the TIA's load
* ----------------------------------------------------------------------------

xamp     avdd 0 inp inn out ibias en enb   opamp

* Rf and Cf to the virtual ground, and R1 of the subtracter
xrf      out vcm 0    rppd w=1u l=466.8u b=0 m=1
xcf      out vcm      cap_cmim w=70.7u l=70.7u m=8
xr1a     out r1_mid 0 rppd w=1u l=773.6u b=0 m=1
xr1b     r1_mid vcm 0 rppd w=1u l=773.6u b=0 m=1

* The inductor closes the loop at DC only, so vshift sets the output level;
* at 1 Hz and above it is open and cac holds inn at vcm.
lloop    out loop_mid   1e9
vshift   loop_mid inn   0
cac      inn vcm        1
vdrive   inp vcm        dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* error of the inverting input against inp over the output swing
dc vshift -1.4 1.4001 0.05
let error = v(inn) - v(inp)
let level = v(out) - v(inp)
wrdata opamp_error.txt level error
destroy all

* GBW from the -20 dB/decade part of the open loop at the mid level, which
* sets the input error that a ramp needs; the unity crossing lies lower,
* because the output pole with 60 pF of Cf sits below it.
ac dec 20 10 1g
meas ac gain_100k find vm(out) at=100k
meas ac unity_hz when vdb(out)=0
meas ac a0_db find vdb(out) at=10
let gbw_hz = gain_100k*100k
print gbw_hz
.endc

.end
