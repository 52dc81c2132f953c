* ==========================================================================
* tank_ind.spice   centre-tapped tank inductor, lumped, Q 10
* ==========================================================================
.subckt tank_ind tp tn ct
* L = 66.3 pH a half (133 pH differential) places the band against
* osc_core and the mixer as drawn, whose wiring adds ~11 fF a tank node:
* code 0 at 58.67 GHz at ff_cold and code 255 at 63.21 GHz at ss_hot
* (CI run of be89a4c, tune, extracted). Q = 10 is the design's assumption
* for a lumped spiral at 60 GHz.
lp  ct  xp  66.3p
rp  xp  tp  2.500      $ Q = 10 at 60 GHz: 2*pi*60e9*66.3e-12/10
ln  ct  xn  66.3p
rn  xn  tn  2.500      $ Q = 10 at 60 GHz
.ends tank_ind
