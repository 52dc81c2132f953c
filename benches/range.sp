ganilo range: locking range at -50 dBm, mid code
* ==========================================================================
* range.sp   locking range at -50 dBm, mid code, by search
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param fcar = 60
* time into the last 10 ns at which a burst's hold is checked
.param tcheck = 2n
.csparam tstart = tstart
.csparam vs_m50 = vs_m50
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol
.csparam tcheck = tcheck

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xdac   vtune  dac_hold  code=128
benv   env  0  v = edge(tstart)
* carrier in GHz
vfc    fcg  0  {fcar}
xsrc   rfp  rfn  env  fcg  rf_src_set  vs={vs_m50}
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
bkick  xr.tn  xr.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let tb_len = 24n
let tcnt   = tstart - 0.1n
let f0     = 0
let held   = vector(2)
let phs    = vector(2)
let held_k = 0
let ph_k   = 0
let dev_k  = 0
let done_k = 0
let tchk   = 0
let offtop = 110e6

* ---- search on each side --------------------------------------------------
* 110 MHz first, which decides the row; a side that does not hold it tries
* 50 MHz once, for a lower bound. The row is the smaller side, so once a
* side holds only 50 MHz the other side starts at 50 MHz.
* A burst holds lock when the tank phase against the carrier stays within
* 10 deg of its mean over the last 5 ns for the last 10 ns. A burst whose
* phase already spans more than 30 deg in the first tcheck of those 10 ns
* cannot hold, so it stops there. One check only, as each stop and resume
* moves the phase by about 0.1 deg.
* The first burst counts f0 over 60 periods before its edge, while the
* carrier's envelope is still zero, then places the carrier and resumes.
let side = 0
while side lt 2
  let sgn = 1 - 2*side
  let off = offtop
  let held_k[0] = 0
  while off gt 40e6 and held_k lt 0.5
    let tstop = tstart + tb_len
    let thold = tstop - 10n
    let tchk[0] = thold + tcheck
    let fc = f0 + sgn*off
    let fcg = fc/1e9
    if f0 eq 0
      let fcg = 60
    end
    alterparam fcar = $&fcg
    reset
    save v(xr.tp) v(xr.tn)
    delete all

    * f0 -----------------------------------------------------------------
    if f0 eq 0
      stop when time > $&tcnt
      tran $&tmaxf $&tstop 0 $&tmaxf
      let tlast = time[length(time) - 1]
      if tlast lt tcnt
        echo "ERROR: range: the first burst stopped at $&tlast s, before its count"
        quit 1
      end
      let vd = v(xr.tp) - v(xr.tn)
      let tc0 = tcnt - 1.15n
      let ta = -1
      let tb = -1
      meas tran ta when vd=0 rise=1 td=$&tc0
      meas tran tb when vd=0 rise=61 td=$&tc0
      if ta lt 0 or tb lt 0
        echo "ERROR: range: fewer than 60 periods before the edge"
        quit 1
      end
      let f0[0] = 60/(tb - ta)
      let f0_ghz = f0/1e9
      echo "f0_ghz = $&f0_ghz"
      let fc = f0 + sgn*off
      let fcg = fc/1e9
      alter vfc dc = $&fcg
      delete all
      stop when time > $&tchk
      resume
    else
      stop when time > $&tchk
      tran $&tmaxf $&tstop 0 $&tmaxf
    end

    * run on while the hold can still be met ---------------------------
    let done_k[0] = 0
    while done_k lt 0.5
      let tlast = time[length(time) - 1]
      if tlast ge tstop*0.999999
        let done_k[0] = 1
      else
        if tlast lt tchk
          echo "ERROR: range burst at f0 + $&sgn x $&off Hz stopped at $&tlast s"
          quit 1
        end
        let vd = v(xr.tp) - v(xr.tn)
        let wc = 2*pi*fc
        let ci = integ(vd*cos(wc*time))
        let cq = integ(vd*sin(wc*time))
        let n  = floor(4/(fc*tmaxf) + 0.5)
        let hi = length(ci) - 1
        let lo = hi - n
        let ph = cph((ci[n,hi] - ci[0,lo]) + j(cq[n,hi] - cq[0,lo]))*180/pi
        let tt = time[n,hi]
        let win = tt ge thold
        let span = vecmax(ph*win - 1e9*(1 - win)) - vecmin(ph*win + 1e9*(1 - win))
        if span gt 30
          let done_k[0] = 2
          let th_ns = (thold - tstart)*1e9
          let tl_ns = (tlast - tstart)*1e9
          let offm = sgn*off/1e6
          echo "burst at f0 + $&offm MHz: not held, its phase spans $&span deg from $&th_ns to $&tl_ns ns after the edge"
        else
          delete all
          resume
        end
      end
    end

    * a burst run to its end -------------------------------------------
    if done_k lt 1.5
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
    else
      let dev_k[0] = 999
    end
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
  if held_k lt 0.5 or off lt 100e6
    let offtop = 50e6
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
