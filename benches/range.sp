ganilo range: locking range at -50 dBm, mid code
* ==========================================================================
* range.sp   locking range at -50 dBm, mid code, by search
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param vsig = 0
.param fcar = 60g
.csparam tstart = tstart
.csparam vs_m50 = vs_m50
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xdac   vtune  dac_hold  code=128
benv   env  0  v = edge(tstart)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
bkick  xr.tn  xr.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let tb_len = 24n
let f0     = 0
let held   = vector(2)
let phs    = vector(2)
let held_k = 0
let ph_k   = 0
let dev_k  = 0

* ---- f0 -------------------------------------------------------------------
alterparam vsig = 0
reset
save v(xr.tp) v(xr.tn)
let tstop = tstart + 1.2n
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: range f0 run stopped at $&tlast s"
  quit 1
end
let vd = v(xr.tp) - v(xr.tn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=$&tstart
meas tran tb when vd=0 rise=61 td=$&tstart
if ta lt 0 or tb lt 0
  echo "ERROR: range f0 run: fewer than 50 periods"
  quit 1
end
let f0[0] = 60/(tb - ta)
let f0_ghz = f0/1e9
echo "f0_ghz = $&f0_ghz"
destroy all

* ---- search on each side --------------------------------------------------
* 110 MHz first, which decides the row; a side that does not hold it tries
* 50 MHz once, for a lower bound.
* A burst holds lock when the tank phase against the carrier stays within
* 10 deg of its mean over the last 5 ns for the last 10 ns.
let side = 0
while side lt 2
  let sgn = 1 - 2*side
  let off = 110e6
  let held_k[0] = 0
  while off gt 40e6 and held_k lt 0.5
    let fc = f0 + sgn*off
    alterparam fcar = $&fc
    alterparam vsig = $&vs_m50
    reset
    save v(xr.tp) v(xr.tn)
    let tstop = tstart + tb_len
    tran $&tmaxf $&tstop 0 $&tmaxf
    let tlast = time[length(time) - 1]
    if tlast lt tstop*0.999999
      echo "ERROR: range burst at f0 + $&sgn x $&off Hz stopped at $&tlast s"
      quit 1
    end
    linearize v(xr.tp) v(xr.tn)
    let vd = v(xr.tp) - v(xr.tn)
    let wc = 2*pi*fc
    let ci = integ(vd*cos(wc*time))
    let cq = integ(vd*sin(wc*time))
    let n  = floor(4/(fc*tmaxf) + 0.5)
    let hi = length(ci) - 1
    let lo = hi - n
    let ph = cph((ci[n,hi] - ci[0,lo]) + j(cq[n,hi] - cq[0,lo]))*180/pi
    let tt = time[n,hi]
    let fin  = tt ge tstop - 5n
    let hold = tt ge tstop - 10n
    let thv  = mean(ph*fin)/mean(fin)
    let dev  = vecmax(abs(ph - thv)*hold)
    let offm = sgn*off/1e6
    echo "burst at f0 + $&offm MHz: phase $&thv deg, largest deviation over the last 10 ns $&dev deg"
    let ph_k[0] = thv
    let dev_k[0] = dev
    destroy all
    if dev_k le 10
      let held_k[0] = 1
    else
      let off = off - 60e6
    end
  end
  if held_k gt 0.5
    let held[$&side] = off/1e6
    let phs[$&side] = ph_k
  else
    let held[$&side] = 0
  end
  let side = side + 1
end

* ---- figures --------------------------------------------------------------
let up = held[0]
let dn = held[1]
echo "held above f0: $&up MHz; below f0: $&dn MHz"
let range_mhz = vecmin(held)
echo "range_mhz = $&range_mhz"
* Adler: sin(phase - phase at f0) = offset/range, so two locked sides at the
* same offset give the whole range
if up eq 110 and dn eq 110
  let dth = abs(phs[0] - phs[1])/2*pi/180
  let adler_mhz = 110/sin(dth)
  echo "range from the locked phases (Adler): $&adler_mhz MHz"
end
.endc
.end
