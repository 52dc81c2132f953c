* mixer — double-balanced passive mixer, four sg13_lv nmos switches, no DC current
*
* Ports
*   rfp rfn  RF pins (the chip's RF input, shared with inj_gm). This cell holds their
*            DC common mode CM ≈ 0.25 V tt (0.22-0.28 V over corners) through >= 20 kohm.
*   lop lon  tank nodes (DC at vdd, 60 GHz LO). Seen only through the coupling MIMs:
*            ≈ 10 fF a side at 0.3 V peak (tt).
*   ifp ifn  IF out to the bbamp gates (DC = CM, no DC current); source resistance
*            R_mix ≈ 0.95 kohm (IF settling time over the load capacitance).
*   ib       100 uA sourced in by the bias cell; sunk here through the replica diode and
*            the CM resistor, so v(ib) = CM + Vgs(replica) ≈ 0.76 V tt, <= 0.88 V at ss_cold.
*   vdd      not used inside (port kept for the top's uniform wiring).
*   vss      ground; all nmos bodies.
*
* Switch gates sit at CM + Vgs of a replica (same L, same finger width, same body bias),
* i.e. just above the switches' threshold at every corner; the LO reaches them through
* series MIMs, so no node is both an npn base and a switch channel.
* LO+ high: ifp = rfp, ifn = rfn; LO- high: ifp = rfn, ifn = rfp.

.subckt mixer rfp rfn lop lon ifp ifn ib vdd vss

* --- switches: W=4u (2 x 2u), L=0.13u. At a fixed load on the tank, the switches'
* --- conductance hardly depends on W (a wider switch gets less gate swing); 4u gives the
* --- most conversion (6u and 8u load the pins: -0.5/-0.8 dB). Middle diffusion (the
* --- smaller one) on the RF side.
xm1 rfp gp ifp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm2 rfn gn ifp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm3 rfn gp ifn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm4 rfp gn ifn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* --- LO coupling: 60 fF MIM (6.3u square) in series with ≈ 16 fF of two gates:
* --- ≈ 10 fF on each tank node (<= 12 fF), 0.75 of the LO swing at the gates. Bottom
* --- plate (MINUS) on the gate side, top plate on the tank.
xccp lop gp cap_cmim w=6.3u l=6.3u
xccn lon gn cap_cmim w=6.3u l=6.3u

* --- gate bias: 29.5 kohm (rhigh 0.5u x 9u) from the replica node; tau ≈ 2.3 ns,
* --- > 100 LO periods; the LO fundamental cancels at ib.
xrbp ib gp vss rhigh w=0.5u l=9u
xrbn ib gn vss rhigh w=0.5u l=9u

* --- replica: diode at 100 uA, W=24u (12 x 2u), L=0.13u, source at CM, body at vss like
* --- the switches: Vgs ≈ 0.51 V tt, ≈ 30 mV above the switches' threshold (0.48 V).
* --- A wider replica (lower bias) gains up to 0.6 dB but raises R_mix (1.6 kohm at 96u,
* --- 1.8 at 128u); 24u keeps R_mix·C_in <= 0.5 ns with the bbamp's ≈ 0.5 pF, and
* --- v(ib) <= 0.88 V at ss_cold.
xmr ib ib cm vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* --- CM reference: 100 uA in 2.5 kohm (rppd 2u x 19u) -> 0.25 V tt, 0.27 V at wcs.
xrcm cm vss vss rppd w=2u l=19u
* --- decoupling of the two bias nodes (LO second harmonic): 200 fF MIMs (11.5u square).
xcdg ib vss cap_cmim w=11.5u l=11.5u
xcdc cm vss cap_cmim w=11.5u l=11.5u

* --- pins' common mode: 29.5 kohm a side (rhigh 0.5u x 9u; >= 20 kohm at bcs).
xrpp cm rfp vss rhigh w=0.5u l=9u
xrpn cm rfn vss rhigh w=0.5u l=9u

.ends mixer
