* ==========================================================================
* mixer.spice   double-balanced passive mixer, four sg13_lv switches
* ==========================================================================
.subckt mixer rfp rfn lop lon ifp ifn ib vdd vss

* ---- switches --------------------------------------------------------------
* The middle diffusion, the smaller one, faces the RF side. A wider switch
* gets less gate swing from the tank and loads the pins (6u -0.5, 8u -0.8 dB).
xm1   rfp  gp  ifp  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2   as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
xm2   rfn  gn  ifp  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2   as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
xm3   rfn  gp  ifn  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2   as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
xm4   rfp  gn  ifn  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2   as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u

* ---- LO coupling -----------------------------------------------------------
xccp  lop  gp   cap_cmim  w=6.3u   l=6.3u     $ 60 fF over ~16 fF of gates: 0.75 of the LO
xccn  lon  gn   cap_cmim  w=6.3u   l=6.3u     $ top plate on the tank

* ---- gate bias -------------------------------------------------------------
xrbp  ib   gp   vss  rhigh  w=0.5u  l=9u      $ 29.5 kohm: 2.3 ns, > 100 LO periods
xrbn  ib   gn   vss  rhigh  w=0.5u  l=9u

* ---- replica diode ---------------------------------------------------------
* Gates sit at CM + Vgs of this replica, about 30 mV above the switches'
* threshold. A wider replica gains up to 0.6 dB but raises R_mix past 0.5 ns.
xmr   ib   ib   cm   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=12  as=5.16p  ad=4.56p  ps=33.16u  pd=28.56u

* ---- common-mode reference -------------------------------------------------
xrcm  cm   vss  vss  rppd   w=2u    l=19u     $ 2.5 kohm at 100 uA: 0.25 V tt

* ---- bias decoupling -------------------------------------------------------
xcdg  ib   vss  cap_cmim  w=11.5u  l=11.5u    $ 200 fF against the LO's second harmonic
xcdc  cm   vss  cap_cmim  w=11.5u  l=11.5u

* ---- pins' common mode -----------------------------------------------------
xrpp  cm   rfp  vss  rhigh  w=0.5u  l=9u      $ 29.5 kohm, >= 20 kohm at bcs
xrpn  cm   rfn  vss  rhigh  w=0.5u  l=9u

.ends mixer
