ganilo osc: free-running frequency at code 255, osc_core extracted
* ==========================================================================
* osc.sp   free-running frequency at code 255, osc_core extracted
* ==========================================================================
.include benches/stimulus.inc
.include spice/bias.spice
.include spice/inj_gm.spice
.include spice/tank_ind.spice
.include spice/mixer.spice
.include spice/bbamp.spice
.include spice/slicer_front.spice
.include spice/ganilo.spice

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xdac   vtune  dac_hold  code=255
venv   env  0  0
xsrc   rfp  rfn  env  rf_src  vs=0  fc=60g
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
bkick  xr.tn  xr.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

* count window from 4 ns, as in tune
.param tcount = 4n
.csparam tstart = tcount
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let nper  = 60
let tstop = tstart + (nper + 3)/55e9

* ---- operating point ------------------------------------------------------
let vtop = -1
op
let vtop = v(vtune)
if vtop lt 0
  echo "ERROR: osc operating point failed"
  quit 1
end
destroy all

* ---- free-running frequency -----------------------------------------------
* 60 periods counted from tstart, prewarped for the trapezoidal rule at the
* fixed step h: f = tan(pi*fh*h)/(pi*h)
save v(xr.tp) v(xr.tn)
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: osc transient stopped at $&tlast s"
  quit 1
end
let vd = v(xr.tp) - v(xr.tn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=$&tstart
meas tran tb when vd=0 rise=$&nper+1 td=$&tstart
if ta lt 0 or tb lt 0
  echo "ERROR: osc: fewer than $&nper periods counted"
  quit 1
end
let fh = nper/(tb - ta)
let f_code255_ghz = tan(pi*fh*tmaxf)/(pi*tmaxf)/1e9
echo "f_code255_ghz = $&f_code255_ghz"
rusage time traniter tranpoints
.endc
.end
