* ==========================================================================
* osc_core.spice   60 GHz npn13G2 cross-coupled oscillator core
* ==========================================================================
.subckt osc_core tp tn vtune ib vdd vss

* ---- cross-coupled pair ---------------------------------------------------
xq1   tp   b1   et   vss  npn13G2  Nx=1         $ 1.2 mA a side, least C on the tank
xq2   tn   b2   et   vss  npn13G2  Nx=1
* 30 fF into a ~12 fF base: ~0.7 of the opposite swing drives each base, the
* rest stays off Vbc
xcx1  tn   b1   cap_cmim  w=4.4u l=4.4u
xcx2  tp   b2   cap_cmim  w=4.4u l=4.4u
* The bases cannot sit lower than vdd less ~6 mV: at ss_cold the tail keeps
* only vdd - Vbe ~ 0.15 V.
xrb1  b1   vdd  vss  rppd  w=1u l=11u           $ 2.9 kohm, < 0.1 mS on the tank
xrb2  b2   vdd  vss  rppd  w=1u l=11u

* ---- tail -------------------------------------------------------------------
* 25 x ib by area: 2.36 mA tt, 2.13 ss_hot, 1.87 ss_cold, 2.62 ff_cold.
* L=0.3u settles the gate within 1 ns of the start-up step; 4.7 uA/um keeps
* vdsat 0.12 V under Vds 0.15 V at ss_cold.
xmt   et   nb   vss  vss  sg13_lv_nmos  w=500u l=0.3u ng=50
+     ad=95p   as=98p   pd=519u  ps=540u
xmd   nb   nb   vss  vss  sg13_lv_nmos  w=20u  l=0.3u ng=2    $ mirror and varactor Vth reference
+     ad=3.8p  as=6.8p  pd=20.8u ps=41.4u

* ---- varactor gate taps -----------------------------------------------------
* 0.1 V apart: the banks overlap enough for the drawn core's range, while
* the steepest 16 codes stay under 650 MHz (637 at ss_cold)
xrs0  t1   nb   vss  rppd  w=1u l=3.63u         $ 1.0 kohm: t1 at +0.10 V
xrs1  t2   t1   vss  rppd  w=1u l=3.63u         $ 1.0 kohm: t2 at +0.20 V
xrs2  ib   t2   vss  rppd  w=1u l=3.63u         $ 1.0 kohm: ib at +0.30 V

* ---- varactor banks ---------------------------------------------------------
* Source and drain on vtune, gate through 96 fF and biased from its tap through
* 13.5 kohm (tau ~1.3 ns, < 0.1 mS differential). L=0.3u gives Cmax/Cmin ~3;
* 96 fF in place of 60 dilutes it less, for the drawn core's gate wiring.
* bank 1 on t1: turns off first, widest since f rises slowest there
xcv1p tp   g1p  cap_cmim  w=8u   l=8u
xcv1n tn   g1n  cap_cmim  w=8u   l=8u
xmv1p vtune g1p vtune vss sg13_lv_nmos  w=8u   l=0.3u ng=7
+     ad=1.69p as=1.69p pd=12.1u ps=12.1u
xmv1n vtune g1n vtune vss sg13_lv_nmos  w=8u   l=0.3u ng=7
+     ad=1.69p as=1.69p pd=12.1u ps=12.1u
xrg1p g1p  t1   vss  rhigh  w=0.5u l=4.5u
xrg1n g1n  t1   vss  rhigh  w=0.5u l=4.5u
* bank 2 on t2
xcv2p tp   g2p  cap_cmim  w=8u   l=8u
xcv2n tn   g2n  cap_cmim  w=8u   l=8u
xmv2p vtune g2p vtune vss sg13_lv_nmos  w=6.9u l=0.3u ng=6
+     ad=1.31p as=1.66p pd=9.18u ps=12.1u
xmv2n vtune g2n vtune vss sg13_lv_nmos  w=6.9u l=0.3u ng=6
+     ad=1.31p as=1.66p pd=9.18u ps=12.1u
xrg2p g2p  t2   vss  rhigh  w=0.5u l=4.5u
xrg2n g2n  t2   vss  rhigh  w=0.5u l=4.5u
* bank 3 on ib: turns off last
xcv3p tp   g3p  cap_cmim  w=8u   l=8u
xcv3n tn   g3n  cap_cmim  w=8u   l=8u
xmv3p vtune g3p vtune vss sg13_lv_nmos  w=6.9u l=0.3u ng=6
+     ad=1.31p as=1.66p pd=9.18u ps=12.1u
xmv3n vtune g3n vtune vss sg13_lv_nmos  w=6.9u l=0.3u ng=6
+     ad=1.31p as=1.66p pd=9.18u ps=12.1u
xrg3p g3p  ib   vss  rhigh  w=0.5u l=4.5u
xrg3n g3n  ib   vss  rhigh  w=0.5u l=4.5u
.ends osc_core
