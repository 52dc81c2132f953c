ganilo flat: gain at the free-running frequency against power
* ==========================================================================
* flat.sp   gain at f0 at -50, -45 and -30 dBm, mid code
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param vsig = 0
.param fcar = 60g
* levels held in one burst at f0: -45 dBm 10 ns, -50 dBm 8 ns, -30 dBm 8 ns
.param t45 = 10n
.param t50 = 8n
.param t30 = 8n
.param e45 = 'vs_m45/vs_m30'
.param e50 = 'vs_m50/vs_m30'
.csparam tstart = tstart
.csparam t45    = t45
.csparam t50    = t50
.csparam t30    = t30
.csparam vs_m30 = vs_m30
.csparam vs_m45 = vs_m45
.csparam vs_m50 = vs_m50
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xdac   vtune  dac_hold  code=128
benv   env  0  v = e45*edge(tstart) + (e50 - e45)*edge(tstart + t45)
+                 + (1 - e50)*edge(tstart + t45 + t50)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
bkick  xr.tn  xr.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let tw    = 5n
let f0    = 0
let bboff = 0

* ---- f0 and the RF-off baseline -------------------------------------------
alterparam vsig = 0
reset
save v(xr.tp) v(xr.tn) v(xr.bbp) v(xr.bbn) v(rfp) v(rfn)
let tstop = tstart + tw
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: flat f0 run stopped at $&tlast s"
  quit 1
end
let vd = v(xr.tp) - v(xr.tn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=$&tstart
meas tran tb when vd=0 rise=61 td=$&tstart
let vbb  = v(xr.bbp) - v(xr.bbn)
let vpin = v(rfp) - v(rfn)
let bbo = -99
let leakpp = -1
meas tran bbo avg vbb from=$&tstart to=$&tstop
meas tran leakpp pp vpin from=$&tstart to=$&tstop
if ta lt 0 or tb lt 0 or bbo eq -99 or leakpp lt 0
  echo "ERROR: flat f0 run: a measure failed"
  quit 1
end
let f0[0] = 60/(tb - ta)
let bboff[0] = bbo
let f0_ghz  = f0/1e9
let leak_mv = leakpp/2*1e3
echo "f0_ghz = $&f0_ghz"
echo "leak_mv = $&leak_mv"
destroy all

* ---- the burst at f0, three levels ----------------------------------------
alterparam fcar = $&f0
alterparam vsig = $&vs_m30
reset
save v(xr.bbp) v(xr.bbn) v(rfp) v(rfn)
let tstop = tstart + t45 + t50 + t30
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: flat burst stopped at $&tlast s"
  quit 1
end
let vbb  = v(xr.bbp) - v(xr.bbn)
let vpin = v(rfp) - v(rfn)
let e1 = tstart + t45
let e2 = e1 + t50
let e3 = e2 + t30
let s1 = e1 - tw
let s2 = e2 - tw
let s3 = e3 - tw
let b45 = -99
let b50 = -99
let b30 = -99
let p50 = -1
meas tran b45 avg vbb from=$&s1 to=$&e1
meas tran b50 avg vbb from=$&s2 to=$&e2
meas tran b30 avg vbb from=$&s3 to=$&e3
meas tran p50 pp vpin from=$&s2 to=$&e2
if b45 eq -99 or b50 eq -99 or b30 eq -99 or p50 lt 0
  echo "ERROR: flat burst: a level was not measured"
  quit 1
end
let g45 = 20*log10((b45 - bboff)/vs_m45)
let g50 = 20*log10((b50 - bboff)/vs_m50)
let g30 = 20*log10((b30 - bboff)/vs_m30)
let vsrc_mv = vs_m50*1e3
let pin_mv  = p50/2*1e3
echo "gain at -45, -50, -30 dBm: $&g45, $&g50, $&g30 dB"
echo "vsrc_mv = $&vsrc_mv"
echo "pin_mv = $&pin_mv"
let dev50_db = g50 - g45
let dev30_db = g30 - g45
echo "dev50_db = $&dev50_db"
echo "dev30_db = $&dev30_db"
.endc
.end
