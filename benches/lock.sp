ganilo lock: lock time and conversion gain at -50 dBm, mid code
* ==========================================================================
* lock.sp   lock time and conversion gain at -50 dBm, mid code
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

.param vsig = 0
.param fcar = 60g
.param phc  = 0
* first length of a burst after its edge; an undecided burst runs again longer
.param tburst = 14n
.csparam tstart = tstart
.csparam vs_m50 = vs_m50
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol
.csparam tburst = tburst

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xdac   vtune  dac_hold  code=128
benv   env  0  v = edge(tstart)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}  ph={phc}
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
bkick  xr.tn  xr.tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let tw    = 5n
let f0    = 0
let tx    = 0
let bboff = 0
let bbon  = 0
let pinpp = 0
let blen  = 0
let done  = 0
let tl    = 0
let th    = 0
let sprd  = 0

* ---- f0 and the RF-off baseline -------------------------------------------
alterparam vsig = 0
reset
save v(xr.tp) v(xr.tn) v(xr.bbp) v(xr.bbn) v(rfp) v(rfn)
let tstop = tstart + tw
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: lock f0 run stopped at $&tlast s"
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
  echo "ERROR: lock f0 run: a measure failed"
  quit 1
end
let f0[0] = 60/(tb - ta)
let tx[0] = ta
let bboff[0] = bbo
let f0_ghz  = f0/1e9
let leak_mv = leakpp/2*1e3
echo "f0_ghz = $&f0_ghz"
echo "leak_mv = $&leak_mv"
destroy all

* ---- bursts at f0 + off ---------------------------------------------------
* The carrier arrives in antiphase with v(tp) - v(tn), whose phase at the
* edge the RF-off run gives: runs are alike until the burst starts.
* A burst first runs tburst. Its lock time is decided when the phase has
* held within 10 deg of its final value from at least 5 ns before the end
* and spreads less than 2 deg over the final 5 ns; otherwise it runs again
* for the limit plus the 5 ns window.
let vsrc_mv = vs_m50*1e3
echo "vsrc_mv = $&vsrc_mv"
let offs = vector(4)
let offs[0] = 25e6
let offs[1] = -25e6
let offs[2] = 40e6
let offs[3] = -40e6
let k = 0
while k lt 4
  let offv = offs[k]
  let fc = f0 + offv
  let lfull = 25n
  if k ge 2
    let lfull = 45n
  end
  let blen[0] = tburst
  let done[0] = 0
  let phk = pi + 2*pi*f0*(tstart - tx) - 2*pi*fc*tstart
  let phk = phk - 2*pi*floor(phk/(2*pi))
  alterparam fcar = $&fc
  alterparam phc  = $&phk
  alterparam vsig = $&vs_m50
  while done lt 0.5
    reset
    save v(xr.tp) v(xr.tn) v(xr.bbp) v(xr.bbn) v(rfp) v(rfn)
    let tstop = tstart + blen
    let tfin  = tstop - tw
    tran $&tmaxf $&tstop 0 $&tmaxf
    let tlast = time[length(time) - 1]
    if tlast lt tstop*0.999999
      echo "ERROR: lock burst at f0 + $&offv Hz stopped at $&tlast s"
      quit 1
    end

    * gain and pins over the final window
    let vbb  = v(xr.bbp) - v(xr.bbn)
    let vpin = v(rfp) - v(rfn)
    let m_bbon = -99
    let m_pinpp = -1
    meas tran m_bbon avg vbb from=$&tfin to=$&tstop
    meas tran m_pinpp pp vpin from=$&tfin to=$&tstop
    if m_bbon eq -99 or m_pinpp lt 0
      echo "ERROR: lock burst at f0 + $&offv Hz: gain window not measured"
      quit 1
    end
    let bbon[0] = m_bbon
    let pinpp[0] = m_pinpp

    * tank phase against the carrier, over a sliding window of 4 periods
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
    let last = tt ge tfin
    let thv = mean(ph*last)/mean(last)
    let err = abs(ph - thv)
    let tlv = (vecmax((err gt 10)*tt) - tstart)*1e9
    if tlv lt 0
      let tlv = 0
    end
    let th[0] = thv
    let tl[0] = tlv
    let sprd[0] = vecmax(err*last)
    let blen_ns = blen*1e9
    echo "burst at f0 + $&offv Hz, $&blen_ns ns: lock $&tlv ns, final phase $&thv deg, spread $&sprd deg"
    destroy all
    if tl le (blen - tw)*1e9 and sprd lt 2
      let done[0] = 1
    else
      if blen ge lfull
        let done[0] = 1
      else
        let blen[0] = lfull
      end
    end
  end

  let cg = 20*log10((bbon - bboff)/vs_m50)
  let pin_mv = pinpp/2*1e3
  let offm = offv/1e6
  echo "burst at f0 + $&offm MHz: lock $&tl ns, gain $&cg dB, pin $&pin_mv mV"
  if k lt 2
    echo "t25_ns = $&tl"
    echo "cg_db = $&cg"
    echo "pin_mv = $&pin_mv"
  else
    echo "t40_ns = $&tl"
  end
  let k = k + 1
end
.endc
.end
