* ==========================================================================
* slicer_front.spice   slicer input coupling and preamplifiers
* ==========================================================================
.subckt slicer_front inp inn thp thn sn sp tn tp vdd vss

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
* 1u-wide loads carry a quarter of a 2u load's body capacitance: a '1' then
* clears within a clock at ss_hot (design notes, 48).
XRsa  sn   vss  vss  rppd  w=1u   l=75u                            $ gain 6, output near 0.3 V
XRsb  sp   vss  vss  rppd  w=1u   l=75u

* ---- threshold preamplifier
* Same W/L, current and loads as the signal side, so both gains and both outputs'
* recovery from the latch's kickback match; four times the area for matching.
XRtt  vdd  st   vss  rppd  w=1u   l=27u
XPta  tn   thp  st   vdd  sg13_lv_pmos w=48u l=1u   ng=8           $ 48 um2: 0.45 mV pair
XPtb  tp   thn  st   vdd  sg13_lv_pmos w=48u l=1u   ng=8
XRta  tn   vss  vss  rppd  w=1u   l=75u
XRtb  tp   vss  vss  rppd  w=1u   l=75u
.ends slicer_front
