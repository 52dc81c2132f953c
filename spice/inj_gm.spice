* ==========================================================================
* inj_gm.spice   60 GHz npn13G2 injection transconductor
* ==========================================================================
.subckt inj_gm rfp rfn outp outn ib vdd vss

* ---- input coupling: 296 fF is ~9 ohm at 60 GHz against the ~90 ohm base
xci1  rfp bp  cap_cmim w=14u l=14u
xci2  rfn bn  cap_cmim w=14u l=14u

* ---- injection pair
* Nx=3 at 1.5 mA: i_inj is within 10% of Nx=4..6 with less collector
* capacitance on the tank
xq1   outp bp  e1  vss npn13G2 Nx=3
xq2   outn bn  e2  vss npn13G2 Nx=3
* emitter degeneration: 33 ohm (rsil 4 squares, 50 mV at 1.5 mA) to ground
* and 90 fF between the emitters (180 fF a side in the differential mode,
* ~15 ohm at 60 GHz): Z_e is partly capacitive, so the pair's current leads
* its base voltage. Gain of a -50 dBm burst at f0 + 25 MHz, tt (a scratch
* copy of the lock bench, 20 ns bursts at 0.5 ps, `signoff sim`; design
* notes, 21): grounded 16.0 dB; 33 ohm with 133 fF 18.4, with 90 fF 18.9, with
* 60 fF 19.0 but slower lock; 66 ohm with 90 fF 19.4, but its 0.1 V drop
* takes the replica's pmos out of saturation at ss_cold (dcop bench)
xre1  e1  vss vss rsil w=2u l=8u
xre2  e2  vss vss rsil w=2u l=8u
xce   e1  e2  cap_cmim w=7.6u l=7.6u
* neutralisation: 7 fF ~ each device's total Cbc; cancels the collector's
* feedback into the base (tank loading ~0 at tt, LO leakage to the pins)
xcn1  outp bn  cap_cmim w=2.1u l=2.1u
xcn2  outn bp  cap_cmim w=2.1u l=2.1u

* ---- base bias from the replica node x
* 2 kohm: > 20x the base's input impedance at 60 GHz
xrb1  bp  x   vss rppd w=1u l=7.5u
xrb2  bn  x   vss rppd w=1u l=7.5u
* replica Q0 (Nx=1 at 1/3 of a pair device's current); its base resistor is
* 3 x 2 kohm so that its base-current drop equals the pair's (beta-free)
xq0   x   y   e0  vss npn13G2 Nx=1
xrb0  x   y   vss rppd w=1u l=22.5u
* its emitter resistor is 3 x 33 ohm (rsil 12 squares): the same 50 mV drop
xre0  e0  vss vss rsil w=1u l=12u

* ---- fold of ib: nmos diode and mirror (L=1u for output resistance;
* fingers <= 10 um, the kit model's current per um depends on finger width)
xmn0  ib  ib  vss vss sg13_lv_nmos w=33u l=1u ng=4
+ ad=6.27p as=8.75p pd=34.5u ps=51.6u
xmn1  pg  ib  vss vss sg13_lv_nmos w=33u l=1u ng=4
+ ad=6.27p as=8.75p pd=34.5u ps=51.6u
* pmos mirror 1 : 4.3 (9 um fingers) into the replica; wide (weak
* inversion) for the least vdsat: at ss_cold it keeps only
* vdd - Vbe(Q0) - 50 mV ~ 0.15 V (the half-width mirror missed by 5 mV there)
xmp0  pg  pg  vdd vdd sg13_lv_pmos w=180u l=1u ng=20
+ ad=34.2p as=36.9p pd=187.6u ps=205.8u
xmp1  x   pg  vdd vdd sg13_lv_pmos w=774u l=1u ng=86
+ ad=147.1p as=149.8p pd=804u ps=821u
.ends inj_gm
