* capwake phases bench
* ----------------------------------------------------------------------------
* phases.sp    Level shifters and phase generator at 2 MHz
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/cmos_switch.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* phase_gen has its own source so that its current is measured alone. The run
* starts from a power-on ramp, 1.2 V first, because the latches leave the
* operating point without a unique solution.
vdd   avdd     0  pwl(0 0 0.1u 0 0.2u {vdd})
vpg   avdd_pg  0  pwl(0 0 0.1u 0 0.2u {vdd})
vdl   dvdd     0  pwl(0 0 0.1u {vddl})

* ----------------------------------------------------------------------------
* Sequencer outputs, 1 kOhm and 1 ns edges
* ----------------------------------------------------------------------------

* Two wakes, each with enable and precharge rising together and two clock
* pulses inside precharge. The first releases precharge while clk_run is low,
* as the sequencer does; the second releases it while clk_run is high.
venable  enable_src  0  pwl(0 0 0.5u 0 0.501u {vddl} 4.4u {vddl} 4.401u 0
+                           5u 0 5.001u {vddl} 8.4u {vddl} 8.401u 0)
vpre     pre_src     0  pwl(0 0 0.5u 0 0.501u {vddl} 1.85u {vddl} 1.851u 0
+                           5u 0 5.001u {vddl} 6.1u {vddl} 6.101u 0)
vclk     clk_src     0  pulse(0 {vddl} 1u 1n 1n 249n 500n 16)
renable  enable_src  enable_in  1k
rpre     pre_src     pre_in     1k
rclk     clk_src     clk_in     1k

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------

xls_clk  dvdd avdd 0 clk_in    clk  clkb  level_shifter
xls_en   dvdd avdd 0 enable_in en   enb   level_shifter
xls_pre  dvdd avdd 0 pre_in    pre  preb  level_shifter

* Gates and wiring of the macro's enable and precharge lines, set so that
* their edges match the stress bench at fast_hot. en and enb run side by side
* through the drawn core, and their coupling is kept because it sets how far
* enb is kicked when en falls.
cen    en    0     0.1p
cenb   enb   0     0.17p
cenx   en    enb   30f
cpre   pre   0     0.12p
cpreb  preb  0     0.1p

* ----------------------------------------------------------------------------
* Phase generator
* ----------------------------------------------------------------------------

xpg avdd_pg 0 clk clkb en enb pre p1 p1b p1d p1db p2 p2b p2d p2db phase_gen

* ----------------------------------------------------------------------------
* Switch loads as in capwake_core, and the route to the core
* ----------------------------------------------------------------------------

vhalf  half  0  pwl(0 0 0.1u 0 0.2u {vdd/2})
xs1    half p1db avdd avdd     sg13_hv_pmos w=6u l=0.5u ng=2 m=1
xs1d   half p1d half avdd      sg13_hv_pmos w=3u l=0.5u ng=1 m=1
xs2    half half p2d p2db avdd 0    cmos_switch
xs3    half p1d 0 0            sg13_hv_nmos w=2u l=0.6u ng=2 m=1
xs3d   half p1db half 0        sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xs4    half half p2d p2db avdd 0    cmos_switch
xs5    half half p1 p1b avdd 0      cmos_switch
xs6    half half p2 p2b avdd 0      cmos_switch

cp1    p1    0  30f
cp1b   p1b   0  30f
cp1d   p1d   0  30f
cp1db  p1db  0  30f
cp2    p2    0  30f
cp2b   p2b   0  30f
cp2d   p2d   0  30f
cp2db  p2db  0  30f

* ----------------------------------------------------------------------------
* Switch on-resistance at avdd/2
* ----------------------------------------------------------------------------

* the well sits on the gate source to keep the switch out of sleep_ua
xsw   sw_a sw_b sw_on 0 sw_on 0 cmos_switch
vswon sw_on  0  pwl(0 0 0.1u 0 0.2u {vdd})
vsw   sw_a   0  pwl(0 0 0.1u 0 0.2u {vdd/2})
isw   0      sw_b  10u

.csparam vdd={vdd}

.control
set num_threads=1
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd

save pre p1 p1b p1d p1db p2 p2b p2d p2db sw_a sw_b vdd#branch vpg#branch vdl#branch
tran 0.1n 9.4u 0 1n uic

* on-resistance, read at the end of the run
let drop = v(sw_b) - v(sw_a)
let ron = -1
meas tran ron avg drop from=9u to=9.4u > /dev/null
let switch_ron = ron/10u
echo "switch_ron_ohm = $&switch_ron"

* sleep before each wake and after the return to sleep
set starts = ( 0.3u 4.6u 8.9u )
set stops = ( 0.45u 4.95u 9.4u )
let sleep_ok = 1
foreach window 1 2 3
  foreach line p1 p1d p2 p2d
    let level = 2*vdd
    meas tran level max v($line) from=$starts[$window] to=$stops[$window] > /dev/null
    if level > low
      let sleep_ok = 0
    end
  end
  foreach line p1b p1db p2b p2db
    let level = -vdd
    meas tran level min v($line) from=$starts[$window] to=$stops[$window] > /dev/null
    if level < high
      let sleep_ok = 0
    end
  end
end
echo "sleep_low_ok = $&sleep_ok"

* precharge holds p2d with p1, p1d and p2 low, clk_run toggling from 1 us
set starts = ( 0.7u 5.2u )
set stops = ( 1.83u 6.08u )
let pre_ok = 1
foreach window 1 2
  foreach line p1 p1d p2 p2db
    let level = 2*vdd
    meas tran level max v($line) from=$starts[$window] to=$stops[$window] > /dev/null
    if level > low
      let pre_ok = 0
    end
  end
  foreach line p2d p1b p1db p2b
    let level = -vdd
    meas tran level min v($line) from=$starts[$window] to=$stops[$window] > /dev/null
    if level < high
      let pre_ok = 0
    end
  end
end
echo "pre_hold_ok = $&pre_ok"

* S7 opens as pre falls, so the first sense switch (p2 after the release with
* clk_run low, p1 after the one with clk_run high) must come a gap later; in
* the second case p2d falls at the release and p1 must also wait for it
let pre_gaps = vector(3)
let gap = -1
meas tran gap trig v(pre) val=$&half fall=1 td=1.8u targ v(p2) val=$&half rise=1 td=1.8u > /dev/null
let pre_gaps[0] = gap
let gap = -1
meas tran gap trig v(pre) val=$&half fall=1 td=6u targ v(p1) val=$&half rise=1 td=6u > /dev/null
let pre_gaps[1] = gap
let gap = -1
meas tran gap trig v(p2d) val=$&half fall=1 td=6u targ v(p1) val=$&half rise=1 td=6u > /dev/null
let pre_gaps[2] = gap
let pre_gaps_ns = pre_gaps*1e9
echo precharge gaps in ns: $&pre_gaps_ns
let pre_gap_ns = vecmin(pre_gaps_ns)
echo "pre_gap_ns = $&pre_gap_ns"

* six gaps in each of three cycles, each window opened 100 ns before clk_run
* rises (p1 up to p1d up, p1d down to p1 down, p1 down to p2 up, then the same
* for p2)
let gaps = vector(18)
let index = 0
foreach start 2.9u 3.4u 6.9u
  let gap = -1
  meas tran gap trig v(p1) val=$&half rise=1 td=$start targ v(p1d) val=$&half rise=1 td=$start > /dev/null
  let gaps[index] = gap
  let index = index + 1
  let gap = -1
  meas tran gap trig v(p1d) val=$&half fall=1 td=$start targ v(p1) val=$&half fall=1 td=$start > /dev/null
  let gaps[index] = gap
  let index = index + 1
  let gap = -1
  meas tran gap trig v(p1) val=$&half fall=1 td=$start targ v(p2) val=$&half rise=1 td=$start > /dev/null
  let gaps[index] = gap
  let index = index + 1
  let gap = -1
  meas tran gap trig v(p2) val=$&half rise=1 td=$start targ v(p2d) val=$&half rise=1 td=$start > /dev/null
  let gaps[index] = gap
  let index = index + 1
  let gap = -1
  meas tran gap trig v(p2d) val=$&half fall=1 td=$start targ v(p2) val=$&half fall=1 td=$start > /dev/null
  let gaps[index] = gap
  let index = index + 1
  let gap = -1
  meas tran gap trig v(p2) val=$&half fall=1 td=$start targ v(p1) val=$&half rise=1 td=$start > /dev/null
  let gaps[index] = gap
  let index = index + 1
end
let gaps_ns = gaps*1e9
echo gaps in ns: $&gaps_ns
let min_gap_ns = vecmin(gaps_ns)
if pre_gap_ns < min_gap_ns
  let min_gap_ns = pre_gap_ns
end
echo "min_gap_ns = $&min_gap_ns"

* currents, six clock periods and the settled sleep state
let supply = -1
meas tran supply avg vpg#branch from=2u to=4u > /dev/null
let phase_ua = -supply*1e6
echo "phase_ua = $&phase_ua"
let total = -1
let sleep_sum = vdd#branch + vpg#branch + vdl#branch
meas tran total avg sleep_sum from=8.9u to=9.4u > /dev/null
let sleep_ua = -total*1e6
echo "sleep_ua = $&sleep_ua"
.endc

.end
