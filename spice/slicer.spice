* ==========================================================================
* slicer.spice   preamplified StrongARM slicer with bench threshold
* ==========================================================================
.subckt slicer inp inn thp thn clk q qb vdd vss

* ---- clock inverter
* Strong nmos, weak pmos: ckb falls fast at the rising clock edge and rises slowly,
* so evaluation runs about 100 ps into the low phase (needed at ss_cold).
XPck  ckb  clk  vdd  vdd  sg13_lv_pmos w=0.7u l=0.13u ng=1
XNck  ckb  clk  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

* ---- input coupling
* Bottom plate (minus) on the driven pin: its substrate load stays on the bbamp side.
XCp   gp   inp  cap_cmim w=36u l=36u                               $ 1.95 pF, 12x the preamp input
XCn   gn   inn  cap_cmim w=36u l=36u

* ---- coupled-input common mode
XRd1  thp  cm   vss  rppd  w=0.5u l=19.2u                          $ 2 x 10 kohm from the pins
XRd2  cm   thn  vss  rppd  w=0.5u l=19.2u
XRb   vdd  vgn  vss  rhigh w=0.5u l=600u                           $ 1.6 Mohm, 0.4 uA replica
XNrep vgn  vgn  cm   vss  sg13_lv_nmos w=63.9u l=2u  ng=426        $ 0.15u fingers like the pseudo-resistors
XNprp gp   vgn  cm   vss  sg13_lv_nmos w=0.15u l=40u ng=1          $ W/L 1/267 of the replica: tau >= 100 us
XNprn gn   vgn  cm   vss  sg13_lv_nmos w=0.15u l=40u ng=1

* ---- signal preamplifier
XRts  vdd  ss   vss  rppd  w=1u   l=27u                            $ tail, about 60 uA at tt
XPsa  sn   gp   ss   vdd  sg13_lv_pmos w=24u l=0.5u ng=4           $ 12 um2: 0.9 mV pair, 146 fF at inp
XPsb  sp   gn   ss   vdd  sg13_lv_pmos w=24u l=0.5u ng=4
XRsa  sn   vss  vss  rppd  w=2u   l=150u                           $ gain 6, output near 0.3 V
XRsb  sp   vss  vss  rppd  w=2u   l=150u

* ---- threshold preamplifier
* Same W/L, current and loads as the signal side, so both gains and both outputs'
* recovery from the latch's kickback match; four times the area for matching.
XRtt  vdd  st   vss  rppd  w=1u   l=27u
XPta  tn   thp  st   vdd  sg13_lv_pmos w=48u l=1u   ng=8           $ 48 um2: 0.45 mV pair
XPtb  tp   thn  st   vdd  sg13_lv_pmos w=48u l=1u   ng=8
XRta  tn   vss  vss  rppd  w=2u   l=150u
XRtb  tp   vss  vss  rppd  w=2u   l=150u

* ---- StrongARM latch
XPt   ts   ckb  vdd  vdd  sg13_lv_pmos w=8u  l=0.13u ng=1          $ tail switch
XP1a  da   sn   ts   vdd  sg13_lv_pmos w=6u  l=0.3u  ng=1          $ signal pair, 1.8 um2
XP1b  db   sp   ts   vdd  sg13_lv_pmos w=6u  l=0.3u  ng=1
XP2a  da   tp   ts   vdd  sg13_lv_pmos w=6u  l=0.3u  ng=1          $ threshold pair, same
XP2b  db   tn   ts   vdd  sg13_lv_pmos w=6u  l=0.3u  ng=1
XP3a  oa   ob   da   vdd  sg13_lv_pmos w=2u  l=0.13u ng=1          $ small: fastest regeneration at ss_cold
XP3b  ob   oa   db   vdd  sg13_lv_pmos w=2u  l=0.13u ng=1
XN4a  oa   ob   vss  vss  sg13_lv_nmos w=2u  l=0.3u  ng=1          $ L=0.3u: lowest Vth of the short lengths
XN4b  ob   oa   vss  vss  sg13_lv_nmos w=2u  l=0.3u  ng=1

* ---- reset
XNra  da   ckb  vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XNrb  db   ckb  vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XNroa oa   ckb  vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1
XNrob ob   ckb  vss  vss  sg13_lv_nmos w=1u  l=0.13u ng=1

* ---- output latch
* Inverters buffer oa/ob: their state at each evaluation is always the same, so the
* latch load does not depend on the last decision (a direct pull-down gave 4 mV of memory).
XPia  sa   oa   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XNia  sa   oa   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPib  sb   ob   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
XNib  sb   ob   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPwa  q    sa   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1         $ writer overpowers the keeper nmos
XPwb  qb   sb   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XPla  q    qb   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XNla  q    qb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPlb  qb   q    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XNlb  qb   q    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends slicer
