* ==========================================================================
* bias.spice   current references from the bench reference
* ==========================================================================
.subckt bias iref ib_gm ib_osc ib_mix ib_amp vdd vss

* ---- nmos reference ------------------------------------------------------
* 4 units of 20u/2u at 25 uA each: moderate inversion, Vgs ~ Vth + 0.1 V
XNr    ga     ga     vss    vss    sg13_lv_nmos  w=80u   l=2u  ng=16
+      as=21.2p  ad=15.2p  ps=128.48u  pd=86.08u
* A second diode on top puts iref at two Vgs, so the mirror's cascode
* holds Vds = Vgs like the reference. A simple mirror read +16% at tt.
XNrc   iref   iref   ga     vss    sg13_lv_nmos  w=80u   l=2u  ng=16  $ 4 units
+      as=21.2p  ad=15.2p  ps=128.48u  pd=86.08u

* ---- cascoded nmos mirror ------------------------------------------------
XNm    m1     ga     vss    vss    sg13_lv_nmos  w=20u   l=2u  ng=4   $ 1 unit: 25 uA into XPd
+      as=5.3p   ad=3.8p   ps=32.12u   pd=21.52u
XNmc   pd     iref   m1     vss    sg13_lv_nmos  w=20u   l=2u  ng=4   $ 1 unit
+      as=5.3p   ad=3.8p   ps=32.12u   pd=21.52u

* ---- pmos diode ----------------------------------------------------------
* 80u/2u: Vsd(sat) ~0.1 V at 25 uA keeps the outputs saturated down to
* 0.2 V across them. L is long for output resistance.
XPd    pd     pd     vdd    vdd    sg13_lv_pmos  w=80u   l=2u  ng=16  $ 1 unit
+      as=16.7p  ad=15.2p  ps=96.68u   pd=86.08u

* ---- outputs -------------------------------------------------------------
XPgm   ib_gm  pd     vdd    vdd    sg13_lv_pmos  w=320u  l=2u  ng=64  $ 4 units = 100 uA
+      as=66.8p  ad=60.8p  ps=386.72u  pd=344.32u
XPosc  ib_osc pd     vdd    vdd    sg13_lv_pmos  w=320u  l=2u  ng=64  $ 4 units = 100 uA
+      as=66.8p  ad=60.8p  ps=386.72u  pd=344.32u
XPmix  ib_mix pd     vdd    vdd    sg13_lv_pmos  w=320u  l=2u  ng=64  $ 4 units = 100 uA
+      as=66.8p  ad=60.8p  ps=386.72u  pd=344.32u
XPamp  ib_amp pd     vdd    vdd    sg13_lv_pmos  w=320u  l=2u  ng=64  $ 4 units = 100 uA
+      as=66.8p  ad=60.8p  ps=386.72u  pd=344.32u

.ends bias
