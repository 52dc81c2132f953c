* ==========================================================================
* stimulus.inc   levels, sources and fixtures shared by the benches
* ==========================================================================

* ---- power levels ---------------------------------------------------------
* open-circuit peak of the 100 ohm source, 2*sqrt(200*P); gain divides by it
.param vs_m50 = 2.8284m
.param vs_m45 = 5.0297m
.param vs_m30 = 28.284m

* ---- bench reference ------------------------------------------------------
.param iref_a = 100u

* ---- slicer threshold -----------------------------------------------------
* One constant at every corner, about a third of the typical '1' at -50 dBm.
* The pins' common mode tracks vdd like the slicer's input pairs.
.param vthr   = 12m
.param thcm_k = 0.3
.param vthp   = 'thcm_k*vdd + vthr/2'
.param vthn   = 'thcm_k*vdd - vthr/2'

* ---- clock and code pins --------------------------------------------------
* rising clock edges at k*tclk + tclk/2; pins driven through rdrv
.param tclk  = 1n
.param tedge = 20p
.param rdrv  = 50

* ---- receiver latency -----------------------------------------------------
* The IF pole, the bbamp and the slicer delay the baseband by ~1 ns: a bit's
* last decision is the one lat clocks after its last clock edge.
.param lat = 1

* ---- time step ------------------------------------------------------------
* One step for every 60 GHz transient (doc/records/timestep.md). tune
* prewarps its count for the trapezoidal rule at this step.
.param tmax = 0.5p
.param rtol = 1e-4
.param ttol = 7

* ---- start of a run -------------------------------------------------------
* A Gaussian 40 uA, 1 ps pulse into tp and out of tn moves 43 aC onto ~40 fF
* a node, under 1 mV of imbalance: it stands for the noise that the
* transient lacks.
.param ikick = 40u
* start-up and the varactors' charge on vtune settled (doc/records/startup.md)
.param tstart = 6n

* ---- envelope edges -------------------------------------------------------
* Bench waveforms are smooth: a source corner that lands a few attoseconds
* after an accepted point forces a step on which the oscillator pair's VBIC
* epi charge stops Newton while the pair is quasi-saturated (doc/records/stop.md).
.param tenv   = 10p
.param tauenv = 'tenv/2.197'
.func edge(t0) {0.5*(1 + tanh((time - t0)/tauenv))}

* ---- RF source ------------------------------------------------------------
* 50 ohm a side through 10 pF DC blocks; v(env) 0..1 is the OOK envelope,
* ph the carrier's phase at t = 0
.subckt rf_src rfp rfn env params: vs=0 fc=60g ph=0
brp  sp  0    v = 0.5*vs*v(env)*sin(6.283185307179586*fc*time + ph)
brn  sn  0    v = -0.5*vs*v(env)*sin(6.283185307179586*fc*time + ph)
rsp  sp  ap   50
rsn  sn  an   50
cbp  ap  rfp  10p
cbn  an  rfn  10p
.ends rf_src

* ---- RF source placed during a run -----------------------------------------
* As rf_src, with the carrier frequency in GHz read from node fcg, which the
* deck's own source sets: a run can count f0 before its burst's edge, stop,
* place the carrier and resume.
.subckt rf_src_set rfp rfn env fcg params: vs=0 ph=0
brp  sp  0    v = 0.5*vs*v(env)*sin(6.283185307179586e9*v(fcg)*time + ph)
brn  sn  0    v = -0.5*vs*v(env)*sin(6.283185307179586e9*v(fcg)*time + ph)
rsp  sp  ap   50
rsn  sn  an   50
cbp  ap  rfp  10p
cbn  an  rfn  10p
.ends rf_src_set

* ---- reference, threshold and clock ---------------------------------------
* iref is fed from vdd, so it counts in the supply power
* The clock starts tclk/8 after tck0, while it is low. A run that reads no
* decision before some time holds it until then, as the latch's switching
* costs every time point and acts on nothing upstream.
.subckt bench_ctl iref thp thn clk vdd params: tck0=0
iref  vdd   iref  {iref_a}
vthp  thp   0     {vthp}
vthn  thn   0     {vthn}
bclk  ck0   0     v = vdd*0.5*(1 + tanh(22*sin(6.283185307179586*(time - tclk/2)/tclk)))
+                     *0.5*(1 + tanh((time - tck0 - tclk/8)/tedge))
rclk  ck0   clk   {rdrv}
.ends bench_ctl

* ---- code pins held by the bench ------------------------------------------
.subckt code_pins d7 d6 d5 d4 d3 d2 d1 d0 params: code=0
vd7  s7  0   {vdd*(floor(code/128)-2*floor(code/256))}
vd6  s6  0   {vdd*(floor(code/64)-2*floor(code/128))}
vd5  s5  0   {vdd*(floor(code/32)-2*floor(code/64))}
vd4  s4  0   {vdd*(floor(code/16)-2*floor(code/32))}
vd3  s3  0   {vdd*(floor(code/8)-2*floor(code/16))}
vd2  s2  0   {vdd*(floor(code/4)-2*floor(code/8))}
vd1  s1  0   {vdd*(floor(code/2)-2*floor(code/4))}
vd0  s0  0   {vdd*(code-2*floor(code/2))}
rd7  s7  d7  {rdrv}
rd6  s6  d6  {rdrv}
rd5  s5  d5  {rdrv}
rd4  s4  d4  {rdrv}
rd3  s3  d3  {rdrv}
rd2  s2  d2  {rdrv}
rd1  s1  d1  {rdrv}
rd0  s0  d0  {rdrv}
.ends code_pins

* ---- DAC holding a code, for benches that carry ganilo_rx ----------------
* The string DAC's ideal level behind its output resistance at mid code
* (dac bench, rout_mid_kohm), so vtune takes the varactors' start-up charge
* as in the top.
.param rdac = 4.3k
.subckt dac_hold vtune params: code=128
vdac  vi  0      {vdd/3*code/256}
rdac  vi  vtune  {rdac}
.ends dac_hold

* ---- slicer's coupled inputs ----------------------------------------------
* The slicer's MIM coupling (tau >= 100 us) holds the baseband's static
* offset, LO self-mixing included. In a run that starts from the operating
* point that offset only appears as the oscillator starts, and its step would
* pass the coupling. Decks that judge decisions therefore measure, in their
* RF-off run, how far each coupled input moves from the operating point, and
* start the burst run with .ic values moved the opposite way: the capacitors
* then hold the offset as in a receiver that has run for long. The slicer's
* own offset is not touched.
