* ==========================================================================
* tank_ind.spice   centre-tapped tank inductor, lumped, Q 10
* ==========================================================================
.subckt tank_ind tp tn ct
* L = 80.5 pH a half (161 pH differential) places the band against the
* ~40..52 fF differential of osc_core, inj_gm and the mixer: 78 pH put code 0
* at 59.30 GHz at ff_cold in the whole top (limit 59); 79.5 pH put it at
* 59.01 GHz once the injector was degenerated (`signoff sim ... tune`,
* ff_cold); 80.5 pH moves the band down 0.6%: code 0 at 58.64 GHz at
* ff_cold and code 255 at 63.69 GHz at ss_hot (CI run of commit 084490f)
lp  ct  xp  80.5p
rp  xp  tp  3.035      $ Q = 10 at 60 GHz: 2*pi*60e9*80.5e-12/10
ln  ct  xn  80.5p
rn  xn  tn  3.035      $ Q = 10 at 60 GHz
.ends tank_ind
