* ----------------------------------------------------------------------------
* capwake.spice    capwake macro top level
* ----------------------------------------------------------------------------

.subckt capwake avdd dvdd vss ibias clk_run enable precharge exc sense out

* ----------------------------------------------------------------------------
* Level shifters from the 1.2 V sequencer
* ----------------------------------------------------------------------------

xls_en   dvdd avdd vss enable en enb          level_shifter
xls_pre  dvdd avdd vss precharge pre preb     level_shifter
xls_clk  dvdd avdd vss clk_run clk clkb       level_shifter

* ----------------------------------------------------------------------------
* Bias, mid-supply and phases
* ----------------------------------------------------------------------------

xbias    avdd vss ibias en enb ib_tia1 ib_tia2 ib_sub ib_mid    bias
xmid     avdd vss vcm vcmx ib_mid en enb                        midsupply
xphase   avdd vss clk clkb en enb pre p1 p1b p1d p1db p2 p2b p2d p2db
+        phase_gen

* ----------------------------------------------------------------------------
* Core and subtracter
* ----------------------------------------------------------------------------

xcore    avdd vss vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db        capwake_core
xsub     avdd vss out1 out2 vcm out ib_sub en enb pre preb     subtractor

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xw_out1  out1 vss  cparasitic c=60f
xw_out2  out2 vss  cparasitic c=60f
xw_vcm   vcm vss   cparasitic c=80f
xw_vcmx  vcmx vss  cparasitic c=60f
xw_en    en vss    cparasitic c=50f
xw_enb   enb vss   cparasitic c=50f
xw_clk   clk vss   cparasitic c=10f
xw_pre   pre vss   cparasitic c=30f
xw_preb  preb vss  cparasitic c=30f

.ends capwake
