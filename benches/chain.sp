ganilo chain: the whole circuit locks and demodulates a short OOK burst
* Code held at 128 by the bench (the sweep logic comes later). Trim search: f0
* at code 128 with the source at zero amplitude, then one -50 dBm burst at
* f0 + 25 MHz: a preamble of ones, then 16 bits at 250 Mb/s (zero runs of at
* most 2 bits). The deck reads q 0.75 ns after each rising clock edge. Lock
* flag: 16 ones in a row within the preamble (architecture, Definitions).
* Each bit is read `lat` clock periods after its last clock edge (the
* receiver's latency, stimulus.inc) and compared with the envelope sent.
* Power: vdd and the bench's clock and threshold sources over the data,
* the reference current included (it is fed from vdd).
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param vsig = 0                $ source open-circuit peak, set per run
.param fcar = 60g              $ carrier, set per run
.param gpic = 0                $ coupled slicer inputs at t = 0, set per run
.param gnic = 0
.param ton = 2.5n                $ burst 50% edge: oscillator started and settled
.param tdata = 42n             $ end of the 40 ns preamble, first bit
.param tbit = 4n               $ 250 Mb/s
.param nbit = 16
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
* preamble, then the bits 1011001011010011
venv env 0 pwl(0 0 {ton-tenv/2} 0 {ton+tenv/2} 1 {tdata+1*tbit-tenv/2} 1
+ {tdata+1*tbit+tenv/2} 0 {tdata+2*tbit-tenv/2} 0 {tdata+2*tbit+tenv/2} 1
+ {tdata+4*tbit-tenv/2} 1 {tdata+4*tbit+tenv/2} 0 {tdata+6*tbit-tenv/2} 0
+ {tdata+6*tbit+tenv/2} 1 {tdata+7*tbit-tenv/2} 1 {tdata+7*tbit+tenv/2} 0
+ {tdata+8*tbit-tenv/2} 0 {tdata+8*tbit+tenv/2} 1 {tdata+10*tbit-tenv/2} 1
+ {tdata+10*tbit+tenv/2} 0 {tdata+11*tbit-tenv/2} 0
+ {tdata+11*tbit+tenv/2} 1 {tdata+12*tbit-tenv/2} 1
+ {tdata+12*tbit+tenv/2} 0 {tdata+14*tbit-tenv/2} 0
+ {tdata+14*tbit+tenv/2} 1 {tdata+16*tbit-tenv/2} 1
+ {tdata+16*tbit+tenv/2} 0)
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
let tend = tdata + nbit*tbit + 1n + lat*tclk
let gpi = 2*gpop - gpst
let gni = 2*gnop - gnst
alterparam fcar = $&fc
alterparam vsig = $&vs_m50
alterparam gpic = $&gpi
alterparam gnic = $&gni
reset
save v(q) v(env) v(vdd) i(vdd) v(clk) i(v.xctl.vclk) i(v.xctl.vthp) i(v.xctl.vthn) v(thp) v(thn)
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

* lock flag: 16 ones in a row among the decisions inside the preamble
let run = 0
let locked = 0
let tlock = 0
let k = 0
while k lt nclk
  let te = tclk/2 + k*tclk
  if te gt ton and te lt tdata
    if dec[k] gt 0.5
      let run = run + 1
    else
      let run = 0
    end
    if run ge 16 and locked lt 0.5
      let locked = 1
      let tlock = (te - ton)*1e9
    end
  end
  let k = k + 1
end
echo "lock flagged $&tlock ns after the burst edge"
echo "locked = $&locked"

* bits: the decision lat periods after each bit's last clock edge against
* the envelope sent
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
echo "bit_errors = $&errors"

* power while demodulating: supply, clock and threshold sources, over the bits
let pw = -v(vdd)*i(vdd) - v(clk)*i(v.xctl.vclk) - v(thp)*i(v.xctl.vthp) - v(thn)*i(v.xctl.vthn)
let tbeg = tdata
let tfin = tdata + nbit*tbit
meas tran pavg avg pw from=$&tbeg to=$&tfin
meas tran idd avg i(vdd) from=$&tbeg to=$&tfin
let p_mw = pavg*1e3
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
echo "p_mw = $&p_mw"
.endc
.end
