ganilo tune: free-running frequency against DAC code
* ==========================================================================
* tune.sp   free-running frequency and no-carrier baseband against code
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xcode  cv  d7 d6 d5 d4 d3 d2 d1 d0  vdd  code_level
vcode  cv  0  0
venv   env  0  0
xsrc   rfp  rfn  env  rf_src  vs=0  fc=60g
* the top's DAC and front end; the slicer's latch judges nothing here
xdac   d7 d6 d5 d4 d3 d2 d1 d0 vtune vdd 0 dac8
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
bkick  xr.tn  xr.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

* With the DAC's output resistance the count starts within 15 MHz of the
* settled frequency 4 ns after the start (doc/records/startup.md).
.param tcount = 4n

* ---- code pins from one level ---------------------------------------------
* v(cv) is the code; a DC sweep of it steps through the codes from one
* solution to the next, as a separate operating point at each code failed
* to converge at ss_hot (design notes, 35).
.subckt code_level cv d7 d6 d5 d4 d3 d2 d1 d0 vdd
bd7  s7  0  v = v(vdd)*(floor((v(cv) + 0.5)/128) - 2*floor((v(cv) + 0.5)/256))
bd6  s6  0  v = v(vdd)*(floor((v(cv) + 0.5)/64) - 2*floor((v(cv) + 0.5)/128))
bd5  s5  0  v = v(vdd)*(floor((v(cv) + 0.5)/32) - 2*floor((v(cv) + 0.5)/64))
bd4  s4  0  v = v(vdd)*(floor((v(cv) + 0.5)/16) - 2*floor((v(cv) + 0.5)/32))
bd3  s3  0  v = v(vdd)*(floor((v(cv) + 0.5)/8) - 2*floor((v(cv) + 0.5)/16))
bd2  s2  0  v = v(vdd)*(floor((v(cv) + 0.5)/4) - 2*floor((v(cv) + 0.5)/8))
bd1  s1  0  v = v(vdd)*(floor((v(cv) + 0.5)/2) - 2*floor((v(cv) + 0.5)/4))
bd0  s0  0  v = v(vdd)*(floor(v(cv) + 0.5) - 2*floor((v(cv) + 0.5)/2))
rd7  s7  d7  {rdrv}
rd6  s6  d6  {rdrv}
rd5  s5  d5  {rdrv}
rd4  s4  d4  {rdrv}
rd3  s3  d3  {rdrv}
rd2  s2  d2  {rdrv}
rd1  s1  d1  {rdrv}
rd0  s0  d0  {rdrv}
.ends code_level

.csparam tstart = tcount
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let nper  = 60
let tstop = tstart + (nper + 3)/55e9
echo "* section dac code vtune_v" > tune.dat

* ---- DAC outputs at every code --------------------------------------------
* vtune carries no DC current, so the sweep's solution is the DAC's output.
dc vcode 0 255 1
let vts = v(vtune)
let cvs = v(cv)
let nvt = length(vts)
if nvt ne 256
  echo "ERROR: tune: the code sweep stopped after $&nvt codes"
  quit 1
end
let c = 0
while c lt 256
  let vt = vts[c]
  let cc = cvs[c]
  if abs(cc - c) gt 0.01
    echo "ERROR: tune: sweep point $&c holds code $&cc"
    quit 1
  end
  echo "$&c $&vt" >> tune.dat
  let c = c + 1
end
destroy all

* ---- free-running frequency at 9 codes ------------------------------------
* 60 periods counted from tstart, the count prewarped for the trapezoidal
* rule at the fixed step h: f = tan(pi*fh*h)/(pi*h). Codes 32 apart give the
* steepest 16 codes within 0.5% of codes 16 apart (doc/records/timestep.md).
let codes = vector(9)*32
let codes[8] = 255
let freqs = vector(9)
let bbos  = vector(9)
echo "* section tran code vtune_v f0_ghz bbo_mv" >> tune.dat
let k = 0
while k lt 9
  let c = codes[k]
  alter vcode dc = $&c
  save v(xr.tp) v(xr.tn) v(xr.bbp) v(xr.bbn) v(vtune)
  tran $&tmaxf $&tstop 0 $&tmaxf
  let tlast = time[length(time) - 1]
  if tlast lt tstop*0.999999
    echo "ERROR: tune code $&c: transient stopped at $&tlast s"
    quit 1
  end

  let vd = v(xr.tp) - v(xr.tn)
  let ta = -1
  let tb = -1
  let bbk = -99
  let vtk = -99
  meas tran ta when vd=0 rise=1 td=$&tstart
  meas tran tb when vd=0 rise=$&nper+1 td=$&tstart
  if ta lt 0 or tb lt 0
    echo "ERROR: tune code $&c: fewer than $&nper periods counted"
    quit 1
  end
  let vbb = v(xr.bbp) - v(xr.bbn)
  meas tran bbk avg vbb from=$&ta to=$&tb
  meas tran vtk avg v(vtune) from=$&ta to=$&tb
  if bbk eq -99 or vtk eq -99
    echo "ERROR: tune code $&c: baseband or vtune not measured"
    quit 1
  end

  let fh = nper/(tb - ta)
  let fk = tan(pi*fh*tmaxf)/(pi*tmaxf)/1e9
  let bk = bbk*1e3
  let freqs[k] = fk
  let bbos[k] = bk
  echo "$&c $&vtk $&fk $&bk" >> tune.dat
  destroy all
  let k = k + 1
end

* ---- figures ------------------------------------------------------------
* f at codes 0 and 255 and the 16-code span come from tune_span.py
let bbo_span_mv = vecmax(bbos) - vecmin(bbos)
echo "bbo_span_mv = $&bbo_span_mv"
.endc
.end
