ganilo data: a 1 Gb/s OOK pattern at -50 dBm (stretch row rate1g)
* ==========================================================================
* data.sp   a 1 Gb/s OOK pattern at -50 dBm
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param vsig  = 0
.param tck0  = 0
.param fcar  = 60g
.param gpic  = 0
.param gnic  = 0
* first bit, after a 20 ns preamble
.param tdata = 24n
.param tbit  = 1n
.param nbit  = 64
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
xdac   vtune  dac_hold  code=128
* preamble, then the 64 bits 1010001000011000100001000011001000100001111111000011111001010111
benv   env  0  v = edge(tstart) - edge(tdata+1*tbit) + edge(tdata+2*tbit)
+                 - edge(tdata+3*tbit) + edge(tdata+6*tbit)
+                 - edge(tdata+7*tbit) + edge(tdata+11*tbit)
+                 - edge(tdata+13*tbit) + edge(tdata+16*tbit)
+                 - edge(tdata+17*tbit) + edge(tdata+21*tbit)
+                 - edge(tdata+22*tbit) + edge(tdata+26*tbit)
+                 - edge(tdata+28*tbit) + edge(tdata+30*tbit)
+                 - edge(tdata+31*tbit) + edge(tdata+34*tbit)
+                 - edge(tdata+35*tbit) + edge(tdata+39*tbit)
+                 - edge(tdata+46*tbit) + edge(tdata+50*tbit)
+                 - edge(tdata+55*tbit) + edge(tdata+57*tbit)
+                 - edge(tdata+58*tbit) + edge(tdata+59*tbit)
+                 - edge(tdata+60*tbit) + edge(tdata+61*tbit)
+                 - edge(tdata+64*tbit)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}
xr     rfp rfn vtune clk thp thn q qb iref vdd 0 ganilo_rx
bkick  xr.xfe.tn  xr.xfe.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)
* coupled slicer inputs at their long-run state (stimulus.inc)
.ic v(xr.xfe.xslc.gp)={gpic} v(xr.xfe.xslc.gn)={gnic}

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let f0 = 0

* ---- operating point of the coupled slicer inputs ------------------------
let gpop = 0
let gnop = 0
let gpst = 0
let gnst = 0
op
let gpop[0] = v(xr.xfe.xslc.gp)
let gnop[0] = v(xr.xfe.xslc.gn)
destroy all

* ---- f0 and the settled RF-off state -------------------------------------
alterparam vsig = 0
alterparam tck0 = 1
alterparam gpic = $&gpop
alterparam gnic = $&gnop
reset
save v(xr.xfe.tp) v(xr.xfe.tn) v(xr.xfe.xslc.gp) v(xr.xfe.xslc.gn)
let tstop = tstart + 2n
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: f0 run stopped at $&tlast s"
  quit 1
end
let vd = v(xr.xfe.tp) - v(xr.xfe.tn)
let ta = -1
let tb = -1
let gps = -99
let gns = -99
let tg = tstop - 1n
meas tran ta when vd=0 rise=1 td=$&tstart
meas tran tb when vd=0 rise=61 td=$&tstart
meas tran gps avg v(xr.xfe.xslc.gp) from=$&tg to=$&tstop
meas tran gns avg v(xr.xfe.xslc.gn) from=$&tg to=$&tstop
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
let tend = tdata + nbit*tbit + 2n
let gpi = 2*gpop - gpst
let gni = 2*gnop - gnst
alterparam fcar = $&fc
alterparam vsig = $&vs_m50
alterparam tck0 = 0
alterparam gpic = $&gpi
alterparam gnic = $&gni
reset
save v(q) v(env)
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

* bits: the decision at each bit's clock edge against the envelope sent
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
echo "errors = $&errors"

.endc
.end
