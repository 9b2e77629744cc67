* opamp_gain: open-loop DC gain of the opamp over its output range
* ----------------------------------------------------------------------------
* opamp_gain.sp    Opamp A0 across the output swing, TIA load
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/opamp.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vavdd    avdd 0      {vdd}
vcm      vcm 0       {vdd/2}
ven      en 0        {vdd}
venb     enb 0       0

* The opamp's ibias pin is pulled by an NMOS mirror, as from the bias cell.
ibref    avdd bias_gate   10u
xbref    bias_gate bias_gate 0 0   sg13_hv_nmos w=4u l=2u ng=1 m=1
xbout    ibias bias_gate 0 0       sg13_hv_nmos w=4u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Opamp and TIA load
* ----------------------------------------------------------------------------

xamp     avdd 0 inp inn out ibias en enb   opamp

* Rf and Cf to the TIA's virtual ground and R1 of the subtracter to its own
xrf      out vcm 0    rppd w=1u l=466.8u b=0 m=1
xcf      out vcm      cap_cmim w=70.7u l=70.7u m=8
xr1a     out r1_mid 0 rppd w=1u l=773.6u b=0 m=1
xr1b     r1_mid vcm 0 rppd w=1u l=773.6u b=0 m=1

* ----------------------------------------------------------------------------
* DC loop and AC drive
* ----------------------------------------------------------------------------

* The inductor closes the loop at DC only, so vshift sets the output level.
* At 1 Hz it is open and cac holds inn at vcm.
lloop    out loop_mid   1e9
vshift   loop_mid inn   0
cac      inn vcm        1
vdrive   inp vcm        dc 0 ac 1

.csparam vdd={vdd}

.control
set num_threads=1
save out inp

let half = vdd/2

* Input offset, read as a follower: with vshift at zero the DC loop ties inn
* to out, so out - vcm is the offset referred to the input.
op
let offset = (v(out) - half)*1e3
echo "offset_mv = $&offset"
destroy all

let low = 0.3
let high = vdd - 0.3
let step = 0.05
let target = low
set a0_swing = 1000
set a0_mid = 1000

while target <= high + 1e-6
  let shift = target - half
  alter vshift dc = $&shift
  op
  let level = v(out)
  set level_now = "$&level"
  ac lin 1 1 1
  let gain = db(v(out)/v(inp))
  * a point whose loop did not settle at its level counts as no gain
  if abs($level_now - target) > 20m
    let gain = 0
  end
  if gain < $a0_swing
    set a0_swing = "$&gain"
  end
  if abs(target - half) <= 1 + 1e-6
    if gain < $a0_mid
      set a0_mid = "$&gain"
    end
  end
  destroy all
  let target = target + step
end

echo "a0_swing_db = $a0_swing"
echo "a0_mid_db = $a0_mid"
.endc

.end
