* ==========================================================================
* dac8.spice   8-bit resistor-string DAC for the varactor tune
* ==========================================================================
.subckt dac8 d7 d6 d5 d4 d3 d2 d1 d0 vout vdd vss

* ---- string taps -----------------------------------------------------------
* Every ratio-setting resistor is rppd at l = 8u, so contacts and body scale
* alike and the ratios hold at every corner and temperature. 1 LSB = 38.9 ohm.
xrc0   n0   n1   vss  rppd  w=1.7156u  l=8u      $ 32 LSB, 1245 ohm
xrc1   n1   n2   vss  rppd  w=1.7156u  l=8u
xrc2   n2   n3   vss  rppd  w=1.7156u  l=8u
xrc3   n3   n4   vss  rppd  w=1.7156u  l=8u
xrc4   n4   n5   vss  rppd  w=1.7156u  l=8u
xrc5   n5   n6   vss  rppd  w=1.7156u  l=8u
xrc6   n6   n7   vss  rppd  w=1.7156u  l=8u

* ---- string top ------------------------------------------------------------
* 513 LSB less the 260 ohm of the switches in series: 49.6 uA at ff_cold
xrtop  n7   t0   vss  rppd  w=1u       l=76.393u

* ---- bottom segments -------------------------------------------------------
* d4..d0 lengthen the string under every tap by their weight. A segment is
* either in the string through its series switch or bypassed; the two
* switches turn over together, so their charges cancel and their resistance
* drops out of the weight. The bypasses left on at code 0 (33 ohm at tt)
* lift code 0 by 0.8 LSB. Junction areas are the kit's, from w and ng.
xrb0   vss  mb0  vss  rppd  w=55.259u  l=8u      $ 1 LSB
xsb0   mb0  d0   b0   vss  sg13_lv_nmos  w=200u  l=0.13u  ng=40
xbb0   vss  z0   b0   vss  sg13_lv_nmos  w=200u  l=0.13u  ng=40
xrb1   b0   mb1  vss  rppd  w=27.624u  l=8u      $ 2 LSB
xsb1   mb1  d1   b1   vss  sg13_lv_nmos  w=150u  l=0.13u  ng=30
xbb1   b0   z1   b1   vss  sg13_lv_nmos  w=150u  l=0.13u  ng=30
xrb2   b1   mb2  vss  rppd  w=13.806u  l=8u      $ 4 LSB
xsb2   mb2  d2   b2   vss  sg13_lv_nmos  w=100u  l=0.13u  ng=20
xbb2   b1   z2   b2   vss  sg13_lv_nmos  w=100u  l=0.13u  ng=20
xrb3   b2   mb3  vss  rppd  w=6.8973u  l=8u      $ 8 LSB
xsb3   mb3  y3   b3   vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16
xbb3   b2   z3   b3   vss  sg13_lv_nmos  w=80u   l=0.13u  ng=16
* smallest next to n0, whose resistance to vss is the largest
xrb4   b3   mb4  vss  rppd  w=3.4428u  l=8u      $ 16 LSB
xsb4   mb4  y4   n0   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12
xbb4   b3   z4   n0   vss  sg13_lv_nmos  w=60u   l=0.13u  ng=12

* ---- top segments ----------------------------------------------------------
* The complement of the bottom segments, so the string current does not
* depend on the code.
xrt4   t0   mt4  vss  rppd  w=3.4428u  l=8u      $ 16 LSB
xst4   mt4  y4   t1   vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=4
xbt4   t0   z4   t1   vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=4
xrt3   t1   mt3  vss  rppd  w=6.8973u  l=8u      $ 8 LSB
xst3   mt3  y3   t2   vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=8
xbt3   t1   z3   t2   vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=8
xrt2   t2   mt2  vss  rppd  w=13.806u  l=8u      $ 4 LSB
xst2   mt2  d2   t3   vdd  sg13_lv_pmos  w=60u   l=0.13u  ng=12
xbt2   t2   z2   t3   vdd  sg13_lv_pmos  w=60u   l=0.13u  ng=12
xrt1   t3   mt1  vss  rppd  w=27.624u  l=8u      $ 2 LSB
xst1   mt1  d1   t4   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
xbt1   t3   z1   t4   vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=16
xrt0   t4   mt0  vss  rppd  w=55.259u  l=8u      $ 1 LSB
xst0   mt0  d0   vdd  vdd  sg13_lv_pmos  w=100u  l=0.13u  ng=20
xbt0   t4   z0   vdd  vdd  sg13_lv_pmos  w=100u  l=0.13u  ng=20

* ---- tap pairs -------------------------------------------------------------
* Width follows the tap's own resistance: 16u keeps code 255 under 8 kohm.
xl0    n0   x5   p0   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xl1    n1   y5   p0   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xl2    n2   x5   p1   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xl3    n3   y5   p1   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xl4    n4   x5   p2   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2
xl5    n5   y5   p2   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2
xl6    n6   x5   p3   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2
xl7    n7   y5   p3   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=3

* ---- pair to output --------------------------------------------------------
* One switch a pair, not a tree: fewer nodes on the output keep its time
* constant near the load's own.
xs0    p0   s0   vout vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xs1    p1   s1   vout vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xs2    p2   s2   vout vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2
xs3    p3   s3   vout vss  sg13_lv_nmos  w=16u   l=0.13u  ng=3

* ---- pair decoder ----------------------------------------------------------
* NOR2 of d7 and d6 a pair select; minimum widths, since each drives one
* switch gate, with pmos 2x for the series stack
xna0   s0   d7   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xnb0   s0   d6   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xpa0   s0   d7   ps0  vdd  sg13_lv_pmos  w=2u    l=0.13u
xpb0   ps0  d6   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u
xna1   s1   d7   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xnb1   s1   x6   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xpa1   s1   d7   ps1  vdd  sg13_lv_pmos  w=2u    l=0.13u
xpb1   ps1  x6   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u
xna2   s2   x7   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xnb2   s2   d6   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xpa2   s2   x7   ps2  vdd  sg13_lv_pmos  w=2u    l=0.13u
xpb2   ps2  d6   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u
xna3   s3   x7   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xnb3   s3   x6   vss  vss  sg13_lv_nmos  w=1u    l=0.13u
xpa3   s3   x7   ps3  vdd  sg13_lv_pmos  w=2u    l=0.13u
xpb3   ps3  x6   vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u

* ---- complements -----------------------------------------------------------
* x5..x7 drive tap and decoder gates (8u/4u); z0..z4 drive the wide segment
* bypass switches, hence 24u/12u
xip5   x5   d5   vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u
xin5   x5   d5   vss  vss  sg13_lv_nmos  w=4u    l=0.13u
xip6   x6   d6   vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u
xin6   x6   d6   vss  vss  sg13_lv_nmos  w=4u    l=0.13u
xip7   x7   d7   vdd  vdd  sg13_lv_pmos  w=8u    l=0.13u
xin7   x7   d7   vss  vss  sg13_lv_nmos  w=4u    l=0.13u
xjp0   z0   d0   vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u
xjn0   z0   d0   vss  vss  sg13_lv_nmos  w=12u   l=0.13u
xjp1   z1   d1   vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u
xjn1   z1   d1   vss  vss  sg13_lv_nmos  w=12u   l=0.13u
xjp2   z2   d2   vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u
xjn2   z2   d2   vss  vss  sg13_lv_nmos  w=12u   l=0.13u
xjp3   z3   d3   vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u
xjn3   z3   d3   vss  vss  sg13_lv_nmos  w=12u   l=0.13u
xjp4   z4   d4   vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u
xjn4   z4   d4   vss  vss  sg13_lv_nmos  w=12u   l=0.13u

* ---- delayed true bits -----------------------------------------------------
* Always-on transmission gates delay d3, d4 and d5 about as much as the
* inverters delay their complements, so the two switches of a pair turn
* over together. Without them the worst step settles 2 ns later at ss_hot.
xyn3   d3   vdd  y3   vss  sg13_lv_nmos  w=12u   l=0.13u
xyp3   d3   vss  y3   vdd  sg13_lv_pmos  w=24u   l=0.13u
xyn4   d4   vdd  y4   vss  sg13_lv_nmos  w=12u   l=0.13u
xyp4   d4   vss  y4   vdd  sg13_lv_pmos  w=24u   l=0.13u
xyn5   d5   vdd  y5   vss  sg13_lv_nmos  w=12u   l=0.13u
xyp5   d5   vss  y5   vdd  sg13_lv_pmos  w=24u   l=0.13u

.ends dac8
