# The simulator stop of the oscillator pair

## 1 What was seen

ngspice stopped with "Timestep too small ... trouble with xosc.xq1 (or
xq2), npn13g2 VBIC instance" in several decks of the first build and of this
one, at every corner, under trap and gear, and the stops moved with small
edits. Every stop on record sat on a clock corner (x.49 or x.51 ns) or an
envelope corner, and the printed step was always 6.25e-25 s. Examples:
`flat` at ff_cold, 11.51 ns (`signoff sim signoff/ganilo.toml flat --corner
ff_cold`); the tune bench of this build at tt, code 224, 1.49 ns; the new
flat deck at tt, 19.49 ns; the new range deck at tt, 9.49 ns.

## 2 Reproduction

`benches/stop.sp` holds the pair and its tank alone with ideal sources, and
one source corner placed 35 as after an accepted time point. That corner
stops the run in 16 to 24 of 40 positions at tt, 12 to 25 at ff_cold and 17
to 26 at ss_hot, under each of six edits (trap, gear, reltol 1e-3, tmax
0.25 ps, tank load +-2 fF). Without the corner every 20 ns run completes.
The deck costs 170 to 240 CPU-seconds a corner and is run by hand
(plain ngspice with a corner header); it is not part of CI.

## 3 Cause

A corner a few attoseconds to femtoseconds after an accepted point forces a
tiny step. If an oscillator HBT is quasi-saturated then (external Vbc up to
+0.75 V at ff_cold, about +0.9 V intrinsic; the pair swings into
saturation every cycle), Newton fails on that step and on every shorter
one. In a scratch copy of the kit's model (diagnosis only), qco or gamm set
to 0 (VBIC's epi charge) took the stops from 35 of 64 positions to 0 of 65;
selft = 0 left 34 of 64, tr = 0 35 of 64, gear 31 of 79, reltol 1e-5 5 of
137; minbreak, delmin, itl4 = 200, oldlimit and gmin changed nothing.
The line of ngspice's VBIC code was not traced.

## 4 Fix

The bench sources have no corners: the clock is a tanh of a sine (20 ps
edges, through 50 ohm), the envelopes are sums of tanh edges, the kick is a
Gaussian current. On the whole top (tt, code 224, 3 ns) the corner version
stopped in 10 of 10 tank-load edits and the smooth version completed all
10; at ff_cold, code 128, a 20 ns burst with smooth sources completed under
all six edits. The new flat deck at tt, which stopped at 19.49 ns with
corners, completed with smooth sources (`signoff sim ... flat --corner tt`:
flat50 -0.13 dB, flat30 -0.06 dB). Less saturation of the pair (peak Vbc
0.73 to 0.57 V) only halved the rate; a pair that never saturates would need
Vbc under about 0.3 V, at the cost of loop gain and mixer drive.

Open: XSPICE event breakpoints (the chain's logic through d_cosim, later)
can still land a tiny step.
