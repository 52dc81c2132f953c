* ganilo bench stimulus: the levels, shapes and fixtures that every bench shares
* (architecture, section "Definitions every bench uses"). A bench includes this
* file and spice/ganilo.spice; sign-off supplies the models, .temp and vdd.

* ---- Power levels: open-circuit peak of the 100 ohm differential source,
* V_src = 2*sqrt(200*P). Conversion gain divides by these, never by the pins.
.param vs_m50 = 2.8284m        $ -50 dBm
.param vs_m45 = 5.0297m        $ -45 dBm
.param vs_m30 = 28.284m        $ -30 dBm

* ---- Bench reference current, fed from vdd into iref (counted in power).
.param iref_a = 100u

* ---- Slicer threshold: one constant, the same at every corner: 12 mV, a
* third of the '1' step the plan expected at -50 dBm (35 mV, 22 dB). The first
* cut's typical '1' at f0 + 25 MHz was ~24 mV before the injector's phase
* lead (`signoff sim signoff/ganilo.toml slicer --corner tt --samples 0`;
* design notes, 21), so 12 mV left the '0' more margin than the weakest '1'.
* The threshold pins sit at a common mode that tracks vdd: 0.3 vdd, the
* slicer's input common mode (its pmos integrators).
.param vthr = 12m
.param thcm_k = 0.3
.param vthp = 'thcm_k*vdd + vthr/2'
.param vthn = 'thcm_k*vdd - vthr/2'

* ---- Slicer clock: 1 GHz, 20 ps edges, rising edges at k*tclk + tclk/2.
.param tclk = 1n
.param tedge = 20p

* ---- Receiver latency: the mixer's IF pole, the bbamp and the slicer delay
* the baseband by ~1 ns, so a bit's last decision is the one `lat` clock
* periods after the bit's last clock edge (the sweep logic will read the
* slicer the same way). chain and data read their bits so.
.param lat = 1

* ---- Time steps (design review R8): 0.25 ps wherever frequency or phase is
* measured, 0.5 ps elsewhere; one value within a trim search.
.param tmax_f = 0.25p
.param tmax_s = 0.5p

* ---- OOK envelope edges.
.param tenv = 10p

* ---- Start-up kick: a 1 ps, 40 uA current pulse into tp and out of tn moves
* 40 aC onto ~40 fF a node: under 1 mV of differential imbalance.
.param ikick = 40u

* rf_src: the 100 ohm differential source (50 ohm a side) with ideal 10 pF
* DC blocks. env is a bench node whose voltage (0..1) is the OOK envelope;
* vs is the open-circuit peak, fc the carrier.
.subckt rf_src rfp rfn env params: vs=0 fc=60g
brp sp 0 v = 0.5*vs*v(env)*sin(6.283185307179586*fc*time)
brn sn 0 v = -0.5*vs*v(env)*sin(6.283185307179586*fc*time)
rsp sp ap 50
rsn sn an 50
cbp ap rfp 10p
cbn an rfn 10p
.ends rf_src

* bench_ctl: the bench's reference current into iref (fed from vdd, so it
* counts in the supply power), the threshold pins and the 1 GHz clock, whose
* rising edges fall at tclk/2 + k*tclk.
.subckt bench_ctl iref thp thn clk vdd
iref vdd iref {iref_a}
vthp thp 0 {vthp}
vthn thn 0 {vthn}
vclk clk 0 pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
.ends bench_ctl

* code_pins: a DAC code held by the bench on d7..d0 (0/vdd levels).
.subckt code_pins d7 d6 d5 d4 d3 d2 d1 d0 params: code=0
vd7 d7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vdd*(code-2*floor(code/2))}
.ends code_pins

* start_hold: a bench aid for starting the oscillator from the operating
* point. While its amplitude builds, the varactors' even-order charge lands on
* vtune, whose only path is the DAC's ~15 kohm, and drags the frequency for
* ~10 ns. A 100 pF capacitor, switched onto vtune through 1 kohm at the
* operating point and off at thold, takes that charge instead; the 1 kohm
* leaves vtune's own ripple at 2 f0 alone (its node impedance there is ~10
* ohm). vtune then sits where an oscillator that has been running for long
* would hold it. It acts on no other node.
.subckt start_hold node params: thold=3n
vc c 0 pwl(0 1 {thold} 1 {thold+10p} 0)
sh node h c 0 swhold
ch h 0 100p
.model swhold sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
.ends start_hold


* The slicer's MIM coupling (tau >= 100 us) blocks the baseband's static
* offsets (design review R3), the LO self-mixing among them; but in a run that
* starts from the operating point that offset only appears as the oscillator
* starts, and its step passes the coupling. Benches that judge decisions
* therefore take, in their RF-off run, the shift of each coupled slicer input
* (xg.xslc.gp, gn) from the operating point to the settled RF-off state, and
* start the burst run with .ic values that shift by the opposite amount: the
* coupling capacitors hold the offset as a long-running receiver's would.
* The slicer's own offset (its pairs' mismatch) is not touched.
