* ==========================================================================
* tank_ind.spice   centre-tapped tank inductor, lumped, Q 10
* ==========================================================================
.subckt tank_ind tp tn ct
* L = 66.55 pH a half (133.1 pH differential) places the band against
* osc_core and the mixer as drawn, whose wiring adds ~11 fF a tank node,
* with margin at both ends: code 0 at 58.91 GHz at ff, -20 C and 1.08 V, and
* code 255 at 63.09 GHz at ss_hot (CI run of 68b78c8, tune, extracted).
* Q = 10 is the design's assumption for a lumped spiral at 60 GHz.
lp  ct  xp  66.55p
rp  xp  tp  2.509      $ Q = 10 at 60 GHz: 2*pi*60e9*66.55e-12/10
ln  ct  xn  66.55p
rn  xn  tn  2.509      $ Q = 10 at 60 GHz
.ends tank_ind
