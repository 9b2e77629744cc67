* ----------------------------------------------------------------------------
* capwake_core.spice    Charge-transfer core: two TIAs and switches
* ----------------------------------------------------------------------------

.subckt capwake_core avdd vss vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+ en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db

* ----------------------------------------------------------------------------
* TIA1, charging packets in phase 1
* ----------------------------------------------------------------------------

xamp1   avdd vss vcm tia1 out1 ib_tia1 en enb    opamp
* 120 kOhm sets the gain; w = 1 um keeps the rppd spread to its sheet value
xrf1    out1 tia1 vss   rppd w=1u l=466.8u b=0 m=1
* 60 pF in eight 7.5 pF units; with the opamp's GBW it holds the tracking gap
* of the two virtual grounds near 2.8 mV at the slow corners
xcf1    tia1 out1       cap_cmim w=70.7u l=70.7u m=8
xpre1   out1 tia1 pre preb avdd vss    cmos_switch

* ----------------------------------------------------------------------------
* TIA2, discharging packets in phase 2
* ----------------------------------------------------------------------------

xamp2   avdd vss vcm tia2 out2 ib_tia2 en enb    opamp
xrf2    out2 tia2 vss   rppd w=1u l=466.8u b=0 m=1
xcf2    tia2 out2       cap_cmim w=70.7u l=70.7u m=8
xpre2   out2 tia2 pre preb avdd vss    cmos_switch

* ----------------------------------------------------------------------------
* Reference capacitor
* ----------------------------------------------------------------------------

* Cs equals the sensor's 2.5 pF base
xcs     sense ref       cap_cmim w=40.78u l=40.78u m=1

* ----------------------------------------------------------------------------
* Plate switches
* ----------------------------------------------------------------------------

* S1: 6 um gives 1.1 kOhm at slow_cold, 15 pF settles well inside p1d
xs1     exc p1db avdd avdd     sg13_hv_pmos w=6u l=0.5u ng=2 m=1
* S1 dummy: half width on the exc side absorbs the channel charge
xs1d    exc p1d exc avdd       sg13_hv_pmos w=3u l=0.5u ng=1 m=1
xs2     exc vcmx p2d p2db avdd vss     cmos_switch

* S3: 2 um gives 0.85 kOhm at slow_cold
xs3     ref p1d vss vss        sg13_hv_nmos w=2u l=0.6u ng=2 m=1
xs3d    ref p1db ref vss       sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xs4     ref vcmx p2d p2db avdd vss     cmos_switch

* ----------------------------------------------------------------------------
* Sleep parks
* ----------------------------------------------------------------------------

* ref, sense and exc are held at vss in sleep, so every wake starts them from
* the level that vcm and vcmx rise from. Each hold is stiffer than the pull on
* the node it is coupled to: ref hardest, then sense, and exc slowest.
* ref: holds within 0.1 V of vss while vcm collapses and S5 is still on
xpark_ref    ref enb vss vss       sg13_hv_nmos w=4u l=0.6u ng=2 m=1
* sense: down in about 0.1 us, gently enough for ref to stay put
xpark_sense  sense enb vss vss     sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* exc: about 10 uA through Cx, which moves sense by less than 30 mV
xpark_exc    exc enb vss vss       sg13_hv_nmos w=0.3u l=10u ng=1 m=1

* ----------------------------------------------------------------------------
* Sense switches
* ----------------------------------------------------------------------------

xs5     sense tia1 p1 p1b avdd vss     cmos_switch
xs6     sense tia2 p2 p2b avdd vss     cmos_switch

* S7 parks the sense node on vcm in precharge, while both TIAs are followers
xs7     sense vcm pre preb avdd vss    cmos_switch

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xw_sense  sense vss  cparasitic c=60f
xw_tia1   tia1 vss   cparasitic c=25f
xw_tia2   tia2 vss   cparasitic c=25f
xw_out1   out1 vss   cparasitic c=40f
xw_out2   out2 vss   cparasitic c=40f
xw_exc    exc vss    cparasitic c=30f
xw_ref    ref vss    cparasitic c=20f
xw_vcmx   vcmx vss   cparasitic c=30f

.ends capwake_core
