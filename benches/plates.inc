* ----------------------------------------------------------------------------
* plates.inc    Loads of the midsupply: core, sensor and subtracter
* ----------------------------------------------------------------------------

* vcm and vcmx see the blocks that load them in the macro: both TIAs with
* their switches and Cs (capwake_core), the sensor and a stray on exc, the
* 2 pF sense pad and the subtracter with its 5 pF output load. The deck that
* includes this file must also include capwake_core.spice.
.subckt midsupply_load avdd vss vcm vcmx ib_tia1 ib_tia2 ib_sub en enb pre preb
+ p1 p1b p1d p1db p2 p2b p2d p2db out1 out2 out cx=0 cstray=0
xcore    avdd vss vcm vcmx exc sense out1 out2 ib_tia1 ib_tia2
+        en enb pre preb p1 p1b p1d p1db p2 p2b p2d p2db        capwake_core
csensor  exc sense     {cx}
cstray   exc vss       {cstray}
cpad     sense vss     2p
xsub     avdd vss out1 out2 vcm out ib_sub en enb pre preb     subtractor
cout     out vss       5p
.ends midsupply_load
