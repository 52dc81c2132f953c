ganilo chain: the whole circuit locks and demodulates a short OOK burst
* ==========================================================================
* chain.sp   the whole top locks and demodulates an OOK burst
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param vsig  = 0
.param tck0  = 0
.param fcar  = 60g
.param gpic  = 0
.param gnic  = 0
* first bit, after a 26 ns preamble
.param tdata = 32n
.param tbit  = 4n
.param nbit  = 16
.csparam tstart = tstart
.csparam tdata  = tdata
.csparam tbit   = tbit
.csparam nbit   = nbit
.csparam lat    = lat
.csparam tclk   = tclk
.csparam vs_m50 = vs_m50
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol
.csparam vsup   = vdd

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl  tck0={tck0}
xcode  d7 d6 d5 d4 d3 d2 d1 d0  code_pins  code=128
* preamble, then the bits 1011001011010011
benv   env  0  v = edge(tstart) - edge(tdata+1*tbit) + edge(tdata+2*tbit)
+                 - edge(tdata+4*tbit) + edge(tdata+6*tbit)
+                 - edge(tdata+7*tbit) + edge(tdata+8*tbit)
+                 - edge(tdata+10*tbit) + edge(tdata+11*tbit)
+                 - edge(tdata+12*tbit) + edge(tdata+14*tbit)
+                 - edge(tdata+16*tbit)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}
xg     rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
bkick  xg.xrx.xfe.tn  xg.xrx.xfe.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)
* coupled slicer inputs at their long-run state (stimulus.inc)
.ic v(xg.xrx.xfe.xslc.gp)={gpic} v(xg.xrx.xfe.xslc.gn)={gnic}

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let f0 = 0

* ---- operating point of the coupled slicer inputs ------------------------
let gpop = 0
let gnop = 0
let gpst = 0
let gnst = 0
op
let gpop[0] = v(xg.xrx.xfe.xslc.gp)
let gnop[0] = v(xg.xrx.xfe.xslc.gn)
destroy all

* ---- f0 and the settled RF-off state -------------------------------------
alterparam vsig = 0
alterparam tck0 = 1
alterparam gpic = $&gpop
alterparam gnic = $&gnop
reset
save v(xg.xrx.xfe.tp) v(xg.xrx.xfe.tn) v(xg.xrx.xfe.xslc.gp) v(xg.xrx.xfe.xslc.gn)
let tstop = tstart + 2n
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: f0 run stopped at $&tlast s"
  quit 1
end
let vd = v(xg.xrx.xfe.tp) - v(xg.xrx.xfe.tn)
let ta = -1
let tb = -1
let gps = -99
let gns = -99
let tg = tstop - 1n
meas tran ta when vd=0 rise=1 td=$&tstart
meas tran tb when vd=0 rise=61 td=$&tstart
meas tran gps avg v(xg.xrx.xfe.xslc.gp) from=$&tg to=$&tstop
meas tran gns avg v(xg.xrx.xfe.xslc.gn) from=$&tg to=$&tstop
if ta lt 0 or tb lt 0 or gps eq -99 or gns eq -99
  echo "ERROR: f0 run: a measure failed"
  quit 1
end
let f0[0] = 60/(tb - ta)
let gpst[0] = gps
let gnst[0] = gns
let f0_ghz = f0/1e9
let dgp = (gpst - gpop)*1e3
let dgn = (gnst - gnop)*1e3
echo "f0_ghz = $&f0_ghz"
echo "coupled slicer inputs move by $&dgp mV and $&dgn mV from the operating point to RF off"
destroy all

* ---- the burst at f0 + 25 MHz ---------------------------------------------
let fc = f0 + 25e6
let tend = tdata + nbit*tbit + 1n + lat*tclk
let gpi = 2*gpop - gpst
let gni = 2*gnop - gnst
alterparam fcar = $&fc
alterparam vsig = $&vs_m50
alterparam tck0 = 0
alterparam gpic = $&gpi
alterparam gnic = $&gni
reset
save v(q) v(env) v(vdd) i(vdd) v(clk) v(xctl.ck0) i(v.xctl.vthp) i(v.xctl.vthn) v(thp) v(thn)
tran $&tmaxf $&tend 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tend*0.999999
  echo "ERROR: burst stopped at $&tlast s"
  quit 1
end

* decisions: q read 0.75 ns after each rising clock edge (tclk/2 + k*tclk)
let nclk = floor((tend - tclk)/tclk)
let dec = vector(nclk)
let k = 0
while k lt nclk
  let tr = tclk/2 + k*tclk + 0.75n
  let qk = -1
  meas tran qk find v(q) at=$&tr
  if qk lt -0.5
    echo "ERROR: decision at $&tr s not read"
    quit 1
  end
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
  if te gt tstart and te lt tdata
    if dec[k] gt 0.5
      let run = run + 1
    else
      let run = 0
    end
    if run ge 16 and locked lt 0.5
      let locked = 1
      let tlock = (te - tstart)*1e9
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
  let envb = -1
  meas tran envb find v(env) at=$&tmid
  if envb lt -0.5
    echo "ERROR: envelope of bit $&b not read"
    quit 1
  end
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
* the clock pin's current is the one through the driver's resistor
let iclk = (v(xctl.ck0) - v(clk))/50
let pw = -v(vdd)*i(vdd) + v(clk)*iclk - v(thp)*i(v.xctl.vthp) - v(thn)*i(v.xctl.vthn)
let tbeg = tdata
let tfin = tdata + nbit*tbit
let pavg = 99
let idd = 99
meas tran pavg avg pw from=$&tbeg to=$&tfin
meas tran idd avg i(vdd) from=$&tbeg to=$&tfin
if pavg eq 99 or idd eq 99
  echo "ERROR: power not measured"
  quit 1
end
let p_mw = pavg*1e3
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
echo "p_mw = $&p_mw"
.endc
.end
