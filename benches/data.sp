ganilo data: a 1 Gb/s OOK pattern at -50 dBm (stretch row rate1g)
* Code held at 128 by the bench. Trim search: f0 at code 128 with the source
* at zero amplitude, then one -50 dBm burst at f0 + 25 MHz: a 30 ns preamble
* of ones, then 64 bits at 1 Gb/s (zero runs of at most 4 bits). Bit b spans
* one clock period; the mixer, the bbamp and the coupling delay the baseband
* by ~1 ns, so the bit is judged at the edge `lat` periods after its own
* (the receiver's latency, stimulus.inc). The deck reads q 0.75 ns after each
* rising edge and compares each bit's decision with the envelope sent.
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param vsig = 0                $ source open-circuit peak, set per run
.param fcar = 60g              $ carrier, set per run
.param gpic = 0                $ coupled slicer inputs at t = 0, set per run
.param gnic = 0
.param ton = 2.5n                $ burst 50% edge: oscillator started and settled
.param tdata = 32n             $ end of the 30 ns preamble, first bit
.param tbit = 1n               $ 1 Gb/s
.param nbit = 64
.csparam ton = ton
.csparam tdata = tdata
.csparam tbit = tbit
.csparam nbit = nbit
.csparam lat = lat
.csparam tclk = tclk
.csparam vs_m50 = vs_m50
.csparam tmaxf = tmax_s
.csparam vsup = vdd

vdd  vdd 0 {vdd}
xctl iref thp thn clk vdd bench_ctl
xcode d7 d6 d5 d4 d3 d2 d1 d0 code_pins code={code}
* preamble, then the 64 bits 1010001000011000100001000011001000100001111111000011111001010111
venv env 0 pwl(0 0 {ton-tenv/2} 0 {ton+tenv/2} 1 {tdata+1*tbit-tenv/2} 1
+ {tdata+1*tbit+tenv/2} 0 {tdata+2*tbit-tenv/2} 0 {tdata+2*tbit+tenv/2} 1
+ {tdata+3*tbit-tenv/2} 1 {tdata+3*tbit+tenv/2} 0 {tdata+6*tbit-tenv/2} 0
+ {tdata+6*tbit+tenv/2} 1 {tdata+7*tbit-tenv/2} 1 {tdata+7*tbit+tenv/2} 0
+ {tdata+11*tbit-tenv/2} 0 {tdata+11*tbit+tenv/2} 1 {tdata+13*tbit-tenv/2} 1
+ {tdata+13*tbit+tenv/2} 0 {tdata+16*tbit-tenv/2} 0 {tdata+16*tbit+tenv/2} 1
+ {tdata+17*tbit-tenv/2} 1 {tdata+17*tbit+tenv/2} 0 {tdata+21*tbit-tenv/2} 0
+ {tdata+21*tbit+tenv/2} 1 {tdata+22*tbit-tenv/2} 1 {tdata+22*tbit+tenv/2} 0
+ {tdata+26*tbit-tenv/2} 0 {tdata+26*tbit+tenv/2} 1 {tdata+28*tbit-tenv/2} 1
+ {tdata+28*tbit+tenv/2} 0 {tdata+30*tbit-tenv/2} 0 {tdata+30*tbit+tenv/2} 1
+ {tdata+31*tbit-tenv/2} 1 {tdata+31*tbit+tenv/2} 0 {tdata+34*tbit-tenv/2} 0
+ {tdata+34*tbit+tenv/2} 1 {tdata+35*tbit-tenv/2} 1 {tdata+35*tbit+tenv/2} 0
+ {tdata+39*tbit-tenv/2} 0 {tdata+39*tbit+tenv/2} 1 {tdata+46*tbit-tenv/2} 1
+ {tdata+46*tbit+tenv/2} 0 {tdata+50*tbit-tenv/2} 0 {tdata+50*tbit+tenv/2} 1
+ {tdata+55*tbit-tenv/2} 1 {tdata+55*tbit+tenv/2} 0 {tdata+57*tbit-tenv/2} 0
+ {tdata+57*tbit+tenv/2} 1 {tdata+58*tbit-tenv/2} 1 {tdata+58*tbit+tenv/2} 0
+ {tdata+59*tbit-tenv/2} 0 {tdata+59*tbit+tenv/2} 1 {tdata+60*tbit-tenv/2} 1
+ {tdata+60*tbit+tenv/2} 0 {tdata+61*tbit-tenv/2} 0 {tdata+61*tbit+tenv/2} 1
+ {tdata+64*tbit-tenv/2} 1 {tdata+64*tbit+tenv/2} 0)
xsrc rfp rfn env rf_src vs={vsig} fc={fcar}
xg rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
ikick xg.tn xg.tp pulse(0 {ikick} 10p 0.5p 0.5p 0.5p 1)
xhold xg.vtune start_hold thold=1.5n
* coupled slicer inputs at the start of each run (stimulus.inc)
.ic v(xg.xslc.gp)={gpic} v(xg.xslc.gn)={gnic}

.control
option numdgt=10
let f0 = 0

* ---- operating point of the coupled slicer inputs
let gpop = 0
let gnop = 0
let gpst = 0
let gnst = 0
op
let gpop[0] = v(xg.xslc.gp)
let gnop[0] = v(xg.xslc.gn)
destroy all

* ---- f0 and the settled RF-off state (source at zero amplitude)
alterparam vsig = 0
alterparam gpic = $&gpop
alterparam gnic = $&gnop
reset
save v(xg.tp) v(xg.tn) v(xg.xslc.gp) v(xg.xslc.gn)
let tstop = 8n
tran $&tmaxf $&tstop 0 $&tmaxf
let vd = v(xg.tp) - v(xg.tn)
meas tran ta when vd=0 rise=1 td=$&ton
meas tran tb when vd=0 rise=101 td=$&ton
let f0[0] = 100/(tb - ta)
meas tran gps avg v(xg.xslc.gp) from=6n to=8n
meas tran gns avg v(xg.xslc.gn) from=6n to=8n
let gpst[0] = gps
let gnst[0] = gns
let f0_ghz = f0/1e9
let dgp = (gpst - gpop)*1e3
let dgn = (gnst - gnop)*1e3
echo "f0_ghz = $&f0_ghz"
echo "coupled slicer inputs move by $&dgp mV and $&dgn mV from the operating point to RF off"
destroy all

* ---- the burst at f0 + 25 MHz
let fc = f0 + 25e6
let tend = tdata + nbit*tbit + 2n
let gpi = 2*gpop - gpst
let gni = 2*gnop - gnst
alterparam fcar = $&fc
alterparam vsig = $&vs_m50
alterparam gpic = $&gpi
alterparam gnic = $&gni
reset
save v(q) v(env)
tran $&tmaxf $&tend 0 $&tmaxf

* decisions: q read 0.75 ns after each rising clock edge (tclk/2 + k*tclk)
let nclk = floor((tend - tclk)/tclk)
let dec = vector(nclk)
let k = 0
while k lt nclk
  let tr = tclk/2 + k*tclk + 0.75n
  meas tran qk find v(q) at=$&tr
  let dec[k] = qk gt vsup/2
  let k = k + 1
end

* bits: the decision at each bit's clock edge against the envelope sent
let errors = 0
let b = 0
while b lt nbit
  let tmid = tdata + (b + 0.5)*tbit
  meas tran envb find v(env) at=$&tmid
  let sent = envb gt 0.5
  let klast = floor((tdata + (b + 1)*tbit - tclk/2)/tclk - 1e-6) + lat
  let got = dec[klast]
  if sent ne got
    let errors = errors + 1
  end
  echo "bit $&b: sent $&sent, decided $&got"
  let b = b + 1
end
echo "errors = $&errors"

.endc
.end
