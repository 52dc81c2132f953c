ganilo startup: settling of the free-running frequency after start-up
* ==========================================================================
* startup.sp   frequency and vtune settling after the oscillator starts
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param tlong = 16n
.csparam tlong = tlong
.csparam tmaxf = tmax
.csparam rtol  = rtol

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xcode  d7 d6 d5 d4 d3 d2 d1 d0  code_pins  code={code}
venv   env  0  0
xsrc   rfp  rfn  env  rf_src  vs=0  fc=60g
xg     rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
bkick  xg.xrx.xfe.tn  xg.xrx.xfe.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

.control
option numdgt=10 reltol=$&rtol
save v(xg.xrx.xfe.tp) v(xg.xrx.xfe.tn) v(xg.vtune)
tran $&tmaxf $&tlong 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tlong*0.999999
  echo "ERROR: startup run stopped at $&tlast s"
  quit 1
end

* ---- frequency over windows of 25 periods ---------------------------------
let vd = v(xg.xrx.xfe.tp) - v(xg.xrx.xfe.tn)
let tc = -1
meas tran tc when vd=0 rise=40
if tc lt 0
  echo "ERROR: the oscillator did not start"
  quit 1
end
let nwin = 0
let fw = vector(200)
let tw = vector(200)
let r = 40
let done = 0
while done lt 0.5
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=$&r
  let r2 = r + 25
  meas tran tb when vd=0 rise=$&r2
  if tb lt 0
    let done = 1
  else
    let fw[nwin] = 25/(tb - ta)
    let tw[nwin] = (ta + tb)/2
    let nwin = nwin + 1
    let r = r2
  end
end
let ffin = fw[nwin - 1]
let k = 0
let tset5 = 0
let tset2 = 0
while k lt nwin
  let fk = fw[k]
  let tk = tw[k]
  let dfk = (fk - ffin)/1e6
  let tk_ns = tk*1e9
  let vtk = -1
  let twa = tk - 12/fk
  let twb = tk + 12/fk
  meas tran vtk avg v(xg.vtune) from=$&twa to=$&twb
  let vtk_mv = vtk*1e3
  echo "t $&tk_ns ns: f - f_final $&dfk MHz, vtune $&vtk_mv mV"
  if abs(dfk) gt 5
    let tset5 = tk_ns
  end
  if abs(dfk) gt 2
    let tset2 = tk_ns
  end
  let k = k + 1
end
echo "settled within 5 MHz of the final window from $&tset5 ns, within 2 MHz from $&tset2 ns"
echo "t_settle5_ns = $&tset5"
echo "t_settle2_ns = $&tset2"
.endc
.end
