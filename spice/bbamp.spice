* ==========================================================================
* bbamp.spice   folded-cascode baseband amplifier with CMFB
* ==========================================================================
.subckt bbamp inp inn outp outn ib vdd vss

* ---- ib diode and pb line ------------------------------------------------
* L=1u, 8u fingers: v(ib) ~0.42 V tt, 0.47 V ss_cold (<= 0.88 V)
xmnb0  ib   ib   vss  vss  sg13_lv_nmos  w=16u   l=1u    ng=2
+      as=5.44p   ad=3.04p   ps=33.36u  pd=16.76u
xmnb1  pb   ib   vss  vss  sg13_lv_nmos  w=8u    l=1u    ng=2   $ half of xmnb0: ~47 uA
+      as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u
* 2 unit fingers: Vov ~0.17 V, Vdsat ~0.19 V in every pb mirror
xmpb0  pb   pb   vdd  vdd  sg13_lv_pmos  w=12u   l=0.3u  ng=2
+      as=4.08p   ad=2.28p   ps=25.36u  pd=12.76u

* ---- input pair A --------------------------------------------------------
xmpta  ta   pb   vdd  vdd  sg13_lv_pmos  w=288u  l=0.3u  ng=48  $ 48 unit fingers: ~1.1 mA
+      as=56.52p  ad=54.72p  ps=318.8u  pd=306.2u
* The input capacitance sets W=200u: ~2.2 fF per um with Miller,
* R_mix*C_in <= 0.5 ns. L=0.2u sets the offset, since the kit's 2 nm dL
* draw dominates at 0.13-0.15u.
xmpa1  xn   inp  ta   ta   sg13_lv_pmos  w=200u  l=0.2u  ng=25  $ 25 x 8u: gm ~7.3 mS at 0.55 mA
+      as=39.2p   ad=39.2p   ps=217.8u  pd=217.8u
xmpa2  xp   inn  ta   ta   sg13_lv_pmos  w=200u  l=0.2u  ng=25
+      as=39.2p   ad=39.2p   ps=217.8u  pd=217.8u

* ---- feedback pair B -----------------------------------------------------
xmptb  tb   pb   vdd  vdd  sg13_lv_pmos  w=60u   l=0.3u  ng=10  $ 10 unit fingers: ~0.23 mA
+      as=13.2p   ad=11.4p   ps=76.4u   pd=63.8u
* W=21u L=0.2u in strong inversion keeps the feedback signal (~0.1 V
* differential at -30 dBm) linear. Gates sit at beta*v(out) ~0.17 V.
xmpb1  xp   fbp  tb   tb   sg13_lv_pmos  w=21u   l=0.2u  ng=4   $ Vov ~0.16 V, gm ~gm_A/6
+      as=5.565p  ad=3.99p   ps=33.62u  pd=22.52u
xmpb2  xn   fbn  tb   tb   sg13_lv_pmos  w=21u   l=0.2u  ng=4
+      as=5.565p  ad=3.99p   ps=33.62u  pd=22.52u

* ---- folding sinks -------------------------------------------------------
* 18 x 12u: ~0.80 mA each, pair A/2 + pair B/2 + loads
xmns1  xp   ns   vss  vss  sg13_lv_nmos  w=216u  l=1.5u  ng=18  $ Vdsat ~0.19 V at v(x) ~0.29 V
+      as=44.64p  ad=41.04p  ps=247.4u  pd=222.8u
xmns2  xn   ns   vss  vss  sg13_lv_nmos  w=216u  l=1.5u  ng=18  $ L=1.5u: matching, small CLM
+      as=44.64p  ad=41.04p  ps=247.4u  pd=222.8u
* The sinks mirror a replica of the currents they carry, so they track the
* pmos over corners and the CMFB only trims the rest.
* 2 unit fingers: 1/18 of 36 a side at balance (24 + 5 + 5 + 2)
xmpr   nrp  pb   vdd  vdd  sg13_lv_pmos  w=12u   l=0.3u  ng=2   $ replica
+      as=4.08p   ad=2.28p   ps=25.36u  pd=12.76u
xrrep  nrp  ns   vss  rppd  w=1u     l=27.65u                   $ 7.2 kohm: the tails' Vsd
xmnr   ns   ns   vss  vss  sg13_lv_nmos  w=12u   l=1.5u  ng=1   $ one sink finger
+      as=4.08p   ad=4.08p   ps=24.68u  pd=24.68u

* ---- cascodes ------------------------------------------------------------
* W=24u L=0.2u at ~0.14 mA: Vdsat ~0.14 V, small drain on the outputs
xmnc1  outp ncas xp   vss  sg13_lv_nmos  w=24u   l=0.2u  ng=6
+      as=5.76p   ad=4.56p   ps=34.88u  pd=26.28u
xmnc2  outn ncas xn   vss  sg13_lv_nmos  w=24u   l=0.2u  ng=6
+      as=5.76p   ad=4.56p   ps=34.88u  pd=26.28u

* ---- output loads --------------------------------------------------------
* No pmos cascode: it would cost the -30 dBm swing (+/-0.2 V a side) at
* ss_cold. L=0.2u keeps the output capacitance down.
* fixed 24u, on pb
xmpt1  outp pb   vdd  vdd  sg13_lv_pmos  w=24u   l=0.2u  ng=4   $ ~0.11 mA
+      as=6.36p   ad=4.56p   ps=38.12u  pd=25.52u
xmpt2  outn pb   vdd  vdd  sg13_lv_pmos  w=24u   l=0.2u  ng=4
+      as=6.36p   ad=4.56p   ps=38.12u  pd=25.52u
* CMFB-controlled 16u, on ctg
xmpq1  outp ctg  vdd  vdd  sg13_lv_pmos  w=16u   l=0.2u  ng=2   $ ~0.03 mA tt, 0 to ~0.1 mA
+      as=5.44p   ad=3.04p   ps=33.36u  pd=16.76u
xmpq2  outn ctg  vdd  vdd  sg13_lv_pmos  w=16u   l=0.2u  ng=2
+      as=5.44p   ad=3.04p   ps=33.36u  pd=16.76u

* ---- feedback divider ----------------------------------------------------
* rhigh 1u wide: ratio only, beta ~0.22
xr1p   outp fbtp vss  rhigh  w=1u     l=57u                     $ R1 ~84 kohm
xr2p   fbtp vss  vss  rhigh  w=1u     l=16u                     $ R2 ~24 kohm
xr1n   outn fbtn vss  rhigh  w=1u     l=57u
xr2n   fbtn vss  vss  rhigh  w=1u     l=16u
* 3 fF MIM across R1 leaves the divider under-compensated (feedback falls
* above ~150 MHz). It lifts the -3 dB point ~20 % at <= 1.6 dB peaking.
xc1p   outp fbtp cap_cmim  w=1.41u  l=1.41u
xc1n   outn fbtn cap_cmim  w=1.41u  l=1.41u
* loop probe points
xrsp   fbtp fbp  vss  rsil  w=1u     l=6u                       $ 50 ohm: fbp, fbn drive pair B only
xrsn   fbtn fbn  vss  rsil  w=1u     l=6u

* ---- CMFB ----------------------------------------------------------------
* DDA pairs against vcm
xmnt1  tc1  ib   vss  vss  sg13_lv_nmos  w=4u    l=0.5u  ng=2   $ L=0.5u: ~24 uA, Vdsat ~0.15 V
+      as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u
xmnt2  tc2  ib   vss  vss  sg13_lv_nmos  w=4u    l=0.5u  ng=2
+      as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u
* W=3u L=0.7u: low Vgs (tail margin at ss), ~5 fF on each output
xmnk1  vdd  outp tc1  vss  sg13_lv_nmos  w=3u    l=0.7u  ng=2
+      as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
xmnr1  cb   vcm  tc1  vss  sg13_lv_nmos  w=3u    l=0.7u  ng=2
+      as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
xmnk2  vdd  outn tc2  vss  sg13_lv_nmos  w=3u    l=0.7u  ng=2
+      as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
xmnr2  cb   vcm  tc2  vss  sg13_lv_nmos  w=3u    l=0.7u  ng=2
+      as=1.02p   ad=0.57p   ps=7.36u   pd=3.76u
* reference-side diode
xmpcb  cb   cb   vdd  vdd  sg13_lv_pmos  w=8u    l=0.2u  ng=2   $ k ~2 into xmpq: CM up, less load
+      as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u
* CM loop probe point
xrsc   cb   ctg  vss  rsil  w=1u     l=6u                       $ 50 ohm: ctg drives only xmpq1/2
* output CM reference
xrvt   vdd  vcm  vss  rhigh  w=1u     l=60u                     $ 0.615 vdd: mid window at any vdd
xrvb   vcm  vss  vss  rhigh  w=1u     l=96u                     $ 60/96 um: ~230 kohm, 5.2 uA

* ---- cascode bias --------------------------------------------------------
* v(x) ~0.29 V, the sinks' Vdsat + 0.1 V
xmpn   ncas pb   vdd  vdd  sg13_lv_pmos  w=6u    l=0.3u  ng=1   $ 1 unit finger: ~23 uA
+      as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
xmncd  ncas ncas nr   vss  sg13_lv_nmos  w=4u    l=0.2u  ng=2   $ diode at the cascodes' density
+      as=1.36p   ad=0.76p   ps=9.36u   pd=4.76u
xrnr   nr   vss  vss  rppd  w=1u     l=47.35u                   $ 12.2 kohm

.ends bbamp
