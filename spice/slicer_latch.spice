* ==========================================================================
* slicer_latch.spice   StrongARM latch and output latch
* ==========================================================================
.subckt slicer_latch sn sp tn tp clk q qb vdd vss

* ---- clock inverter
* Strong nmos, weak pmos: ckb falls fast at the rising clock edge and rises slowly,
* so evaluation runs about 100 ps into the low phase (needed at ss_cold).
XPck  ckb  clk  vdd  vdd  sg13_lv_pmos w=0.7u l=0.13u ng=1
XNck  ckb  clk  vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1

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
.ends slicer_latch
