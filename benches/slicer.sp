ganilo slicer: slicer decisions on the -50 dBm preamble and zeros
* ==========================================================================
* slicer.sp   decisions on a -50 dBm burst of ones then zeros
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param vsig = 0
.param tck0 = 0
.param fcar = 60g
.param gpic = 0
.param gnic = 0
* ones, then zeros; ones judged from tjudge after the rising edge
.param tone   = 12n
.param tzero  = 5n
.param tjudge = 8n
.csparam tstart = tstart
.csparam tone   = tone
.csparam tzero  = tzero
.csparam tjudge = tjudge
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
benv   env  0  v = edge(tstart) - edge(tstart + tone)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}
xr     rfp rfn vtune clk thp thn q qb iref vdd 0 ganilo_rx
bkick  xr.xfe.tn  xr.xfe.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)
.ic v(xr.xfe.xslc.gp)={gpic} v(xr.xfe.xslc.gn)={gnic}

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let f0   = 0
let gpop = 0
let gnop = 0
let gpst = 0
let gnst = 0

* ---- operating point of the coupled inputs --------------------------------
op
let gpop[0] = v(xr.xfe.xslc.gp)
let gnop[0] = v(xr.xfe.xslc.gn)
destroy all

* ---- f0 and the settled RF-off state --------------------------------------
alterparam vsig = 0
alterparam tck0 = 1
alterparam gpic = $&gpop
alterparam gnic = $&gnop
reset
save v(xr.xfe.tp) v(xr.xfe.tn) v(xr.xfe.xslc.gp) v(xr.xfe.xslc.gn)
let tstop = tstart + 1.2n
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: slicer f0 run stopped at $&tlast s"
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
  echo "ERROR: slicer f0 run: a measure failed"
  quit 1
end
let f0[0] = 60/(tb - ta)
let gpst[0] = gps
let gnst[0] = gns
let f0_ghz = f0/1e9
let dgp = (gpst - gpop)*1e3
let dgn = (gnst - gnop)*1e3
echo "f0_ghz = $&f0_ghz"
echo "coupled inputs move by $&dgp mV and $&dgn mV from the operating point to RF off"
destroy all

* ---- the burst at f0 + 25 MHz ---------------------------------------------
* the run stops just after the last decision read before tend
let fc   = f0 + 25e6
let tend = tstart + tone + tzero
let klast = floor((tend - tclk/2 - 0.75n)/tclk - 1e-6)
let trun = tclk/2 + klast*tclk + 0.75n + 10p
let gpi  = 2*gpop - gpst
let gni  = 2*gnop - gnst
let tck = floor((tstart + tjudge - 2n)*1e9)*1e-9
alterparam fcar = $&fc
alterparam vsig = $&vs_m50
alterparam tck0 = $&tck
alterparam gpic = $&gpi
alterparam gnic = $&gni
reset
save v(q) v(xr.xfe.bbp) v(xr.xfe.bbn)
tran $&tmaxf $&trun 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt trun*0.999999
  echo "ERROR: slicer burst stopped at $&tlast s"
  quit 1
end

* decisions: q read 0.75 ns after each rising clock edge
let errors = 0
let n1 = 0
let n0 = 0
let k = 0
while tclk/2 + k*tclk + 0.75n lt tend
  let te = tclk/2 + k*tclk
  let tr = te + 0.75n
  let qk = -1
  meas tran qk find v(q) at=$&tr
  if qk lt -0.5
    echo "ERROR: slicer decision at $&tr s not read"
    quit 1
  end
  if te ge tstart + tjudge and te le tstart + tone
    let n1 = n1 + 1
    if qk lt vsup/2
      let errors = errors + 1
    end
  end
  if te ge tstart + tone + 2n
    let n0 = n0 + 1
    if qk gt vsup/2
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let t1a = tstart + tone - 5n
let t1b = tstart + tone
let vbb = v(xr.xfe.bbp) - v(xr.xfe.bbn)
let bb1 = -99
meas tran bb1 avg vbb from=$&t1a to=$&t1b
let bb1_mv = bb1*1e3
echo "bbamp output over the last 5 ns of ones: $&bb1_mv mV; $&n1 ones and $&n0 zeros judged"
echo "errors = $&errors"
.endc
.end
