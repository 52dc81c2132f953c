ganilo tune: free-running frequency against DAC code
* ==========================================================================
* tune.sp   free-running frequency and no-carrier baseband against code
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xcode  d7 d6 d5 d4 d3 d2 d1 d0  code_pins  code=0
venv   env  0  0
xsrc   rfp  rfn  env  rf_src  vs=0  fc=60g
xg     rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
bkick  xg.xrx.tn  xg.xrx.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

* With the DAC's output resistance the count starts within 15 MHz of the
* settled frequency 4 ns after the start (doc/records/startup.md).
.param tcount = 4n
.csparam tstart = tcount
.csparam tmaxf  = tmax
.csparam rtol   = rtol

.control
option numdgt=10 reltol=$&rtol
let vsup  = 0
let nper  = 60
let tstop = tstart + (nper + 3)/55e9
echo "* section dac code vtune_v" > tune.dat

* ---- DAC outputs at every code --------------------------------------------
* The code pins' levels are altered in place; vtune carries no DC current,
* so its operating point is the DAC's output.
op
let vsup[0] = v(vdd)
destroy all
let c = 0
while c lt 256
  let l7 = vsup*(floor(c/128) - 2*floor(c/256))
  let l6 = vsup*(floor(c/64) - 2*floor(c/128))
  let l5 = vsup*(floor(c/32) - 2*floor(c/64))
  let l4 = vsup*(floor(c/16) - 2*floor(c/32))
  let l3 = vsup*(floor(c/8) - 2*floor(c/16))
  let l2 = vsup*(floor(c/4) - 2*floor(c/8))
  let l1 = vsup*(floor(c/2) - 2*floor(c/4))
  let l0 = vsup*(c - 2*floor(c/2))
  alter v.xcode.vd7 dc = $&l7
  alter v.xcode.vd6 dc = $&l6
  alter v.xcode.vd5 dc = $&l5
  alter v.xcode.vd4 dc = $&l4
  alter v.xcode.vd3 dc = $&l3
  alter v.xcode.vd2 dc = $&l2
  alter v.xcode.vd1 dc = $&l1
  alter v.xcode.vd0 dc = $&l0
  op
  let vt = v(xg.vtune)
  echo "$&c $&vt" >> tune.dat
  destroy all
  let c = c + 1
end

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
  let l7 = vsup*(floor(c/128) - 2*floor(c/256))
  let l6 = vsup*(floor(c/64) - 2*floor(c/128))
  let l5 = vsup*(floor(c/32) - 2*floor(c/64))
  let l4 = vsup*(floor(c/16) - 2*floor(c/32))
  let l3 = vsup*(floor(c/8) - 2*floor(c/16))
  let l2 = vsup*(floor(c/4) - 2*floor(c/8))
  let l1 = vsup*(floor(c/2) - 2*floor(c/4))
  let l0 = vsup*(c - 2*floor(c/2))
  alter v.xcode.vd7 dc = $&l7
  alter v.xcode.vd6 dc = $&l6
  alter v.xcode.vd5 dc = $&l5
  alter v.xcode.vd4 dc = $&l4
  alter v.xcode.vd3 dc = $&l3
  alter v.xcode.vd2 dc = $&l2
  alter v.xcode.vd1 dc = $&l1
  alter v.xcode.vd0 dc = $&l0
  save v(xg.xrx.tp) v(xg.xrx.tn) v(xg.xrx.bbp) v(xg.xrx.bbn) v(xg.vtune)
  tran $&tmaxf $&tstop 0 $&tmaxf
  let tlast = time[length(time) - 1]
  if tlast lt tstop*0.999999
    echo "ERROR: tune code $&c: transient stopped at $&tlast s"
    quit 1
  end

  let vd = v(xg.xrx.tp) - v(xg.xrx.tn)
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
  let vbb = v(xg.xrx.bbp) - v(xg.xrx.bbn)
  meas tran bbk avg vbb from=$&ta to=$&tb
  meas tran vtk avg v(xg.vtune) from=$&ta to=$&tb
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
