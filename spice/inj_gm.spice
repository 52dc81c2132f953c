* ==========================================================================
* inj_gm.spice   60 GHz npn13G2 injection transconductor
* ==========================================================================
.subckt inj_gm rfp rfn outp outn ib vdd vss

* ---- input coupling ---------------------------------------------------------
xci1  rfp  bp   cap_cmim  w=14u l=14u           $ 296 fF: ~9 ohm against the ~90 ohm base
xci2  rfn  bn   cap_cmim  w=14u l=14u

* ---- injection pair ---------------------------------------------------------
* Nx=3 at 1.5 mA: i_inj within 10% of Nx=4..6, with less collector C on the tank
xq1   outp bp   e1   vss  npn13G2  Nx=3
xq2   outn bn   e2   vss  npn13G2  Nx=3

* ---- emitter degeneration ---------------------------------------------------
* Z_e is partly capacitive, so the pair's current leads its base voltage. Gain
* of a -50 dBm burst at f0 + 25 MHz, tt (design notes, 21): grounded 16.0 dB;
* 33 ohm with 133 fF 18.4, with 90 fF 18.9, with 60 fF 19.0 but slower lock;
* 66 ohm with 90 fF 19.4, but its 0.1 V drop takes the replica's pmos out of
* saturation at ss_cold. With the resistive neutralisation and the drawn
* core, the worse side at ss_hot reads 17.77 dB with 90 fF, 18.15 with 133
* and 18.40 with 200 (lock, ss_hot).
xre1  e1   vss  vss  rsil  w=2u l=8u            $ 33 ohm, 50 mV at 1.5 mA
xre2  e2   vss  vss  rsil  w=2u l=8u
xce   e1   e2   cap_cmim  w=11.5u l=11.5u       $ 200 fF, ~7 ohm a side at 60 GHz

* ---- neutralisation ---------------------------------------------------------
* The series rsil turns the neutralising current as the device's feedback
* turns, and drifts with it over temperature and corner: the LO in phase at
* the pins stays within ~1 per mil of the tank's, where a MIM alone (7 fF)
* left the no-carrier offset moving 12 to 21 mV over the codes.
xrn1  outp nn1  vss  rsil  w=1u l=7u            $ ~55 ohm, 7 squares as xre1's 4 for 33
xrn2  outn nn2  vss  rsil  w=1u l=7u
xcn1  nn1  bn   cap_cmim  w=1.83u l=1.83u       $ 5.3 fF
xcn2  nn2  bp   cap_cmim  w=1.83u l=1.83u

* ---- base bias from the replica ---------------------------------------------
xrb1  bp   x    vss  rppd  w=1u l=7.5u          $ 2 kohm, > 20x the base at 60 GHz
xrb2  bn   x    vss  rppd  w=1u l=7.5u
* Q0 runs at 1/3 of a pair device; its resistors are 3x so that its drops
* equal the pair's, free of beta.
xq0   x    y    e0   vss  npn13G2  Nx=1
xrb0  x    y    vss  rppd  w=1u l=22.5u         $ 3 x 2 kohm
xre0  e0   vss  vss  rsil  w=1u l=12u           $ 3 x 33 ohm, the same 50 mV

* ---- current fold -----------------------------------------------------------
* Fingers stay <= 10 um: the kit model's current per um depends on finger width.
xmn0  ib   ib   vss  vss  sg13_lv_nmos  w=33u  l=1u ng=4     $ L=1u for output resistance
+     ad=6.27p  as=8.75p  pd=34.5u  ps=51.6u
xmn1  pg   ib   vss  vss  sg13_lv_nmos  w=33u  l=1u ng=4
+     ad=6.27p  as=8.75p  pd=34.5u  ps=51.6u
* pmos mirror 1 : 4.3, wide for the least vdsat: at ss_cold it keeps only
* vdd - Vbe(Q0) - 50 mV ~ 0.15 V (the half-width mirror missed by 5 mV)
xmp0  pg   pg   vdd  vdd  sg13_lv_pmos  w=180u l=1u ng=20
+     ad=34.2p  as=36.9p  pd=187.6u ps=205.8u
xmp1  x    pg   vdd  vdd  sg13_lv_pmos  w=774u l=1u ng=86
+     ad=147.1p as=149.8p pd=804u   ps=821u
.ends inj_gm
