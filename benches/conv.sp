ganilo conv: conversion gain at -50 dBm, mid code, mixer extracted
* ==========================================================================
* conv.sp   conversion gain at -50 dBm, mixer extracted
* ==========================================================================
.include benches/stimulus.inc
.include spice/bias.spice
.include spice/inj_gm.spice
.include spice/tank_ind.spice
.include spice/osc_core.spice
.include spice/bbamp.spice
.include spice/slicer_front.spice
.include spice/ganilo.spice

.param vsig = 0
.param fcar = 60g
.param phc  = 0
.csparam tstart = tstart
.csparam vs_m50 = vs_m50
.csparam tmaxf  = tmax
.csparam rtol   = rtol
.csparam ttol   = ttol

* ---- DUT and fixtures -----------------------------------------------------
vdd    vdd  0  {vdd}
xctl   iref thp thn clk vdd  bench_ctl
xdac   vtune  dac_hold  code=128
venv   env  0  pwl(0 0 {tstart-tenv/2} 0 {tstart+tenv/2} 1 1 1)
xsrc   rfp  rfn  env  rf_src  vs={vsig}  fc={fcar}  ph={phc}
xr     rfp rfn vtune thp thn ssn ssp stn stp iref vdd 0 ganilo_fe
ikick  xr.tn  xr.tp  pulse(0 {ikick} 10p 0.5p 0.5p 0.5p 1)

.control
option numdgt=10 reltol=$&rtol trtol=$&ttol
let tw    = 5n
let blen  = 20n
let f0    = 0
let tx    = 0
let bboff = 0

* ---- f0 and the RF-off baseline -------------------------------------------
alterparam vsig = 0
reset
save v(xr.tp) v(xr.tn) v(xr.bbp) v(xr.bbn)
let tstop = tstart + tw
tran $&tmaxf $&tstop 0 $&tmaxf
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "ERROR: conv f0 run stopped at $&tlast s"
  quit 1
end
let vd = v(xr.tp) - v(xr.tn)
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=$&tstart
meas tran tb when vd=0 rise=51 td=$&tstart
let vbb = v(xr.bbp) - v(xr.bbn)
let bbo = -99
meas tran bbo avg vbb from=$&tstart to=$&tstop
if ta lt 0 or tb lt 0 or bbo eq -99
  echo "ERROR: conv f0 run: a measure failed"
  quit 1
end
let f0[0] = 50/(tb - ta)
let tx[0] = ta
let bboff[0] = bbo
let f0_ghz = f0/1e9
echo "f0_ghz = $&f0_ghz"
destroy all

* ---- bursts at f0 + 25 MHz and f0 - 25 MHz --------------------------------
* The carrier arrives in antiphase with v(tp) - v(tn), whose phase at the
* edge the RF-off run gives: runs are alike until the burst starts.
let offs = vector(2)
let offs[0] = 25e6
let offs[1] = -25e6
let k = 0
while k lt 2
  let offv = offs[k]
  let fc = f0 + offv
  let phk = pi + 2*pi*f0*(tstart - tx) - 2*pi*fc*tstart
  let phk = phk - 2*pi*floor(phk/(2*pi))
  alterparam fcar = $&fc
  alterparam phc  = $&phk
  alterparam vsig = $&vs_m50
  reset
  save v(xr.bbp) v(xr.bbn)
  let tstop = tstart + blen
  let tfin  = tstop - tw
  tran $&tmaxf $&tstop 0 $&tmaxf
  let tlast = time[length(time) - 1]
  if tlast lt tstop*0.999999
    echo "ERROR: conv burst at f0 + $&offv Hz stopped at $&tlast s"
    quit 1
  end
  let vbb = v(xr.bbp) - v(xr.bbn)
  let m_bbon = -99
  meas tran m_bbon avg vbb from=$&tfin to=$&tstop
  if m_bbon eq -99
    echo "ERROR: conv burst at f0 + $&offv Hz: gain window not measured"
    quit 1
  end
  let cg = 20*log10((m_bbon - bboff)/vs_m50)
  let offm = offv/1e6
  echo "burst at f0 + $&offm MHz: gain $&cg dB"
  echo "cg_db = $&cg"
  destroy all
  let k = k + 1
end
rusage time traniter tranpoints
.endc
.end
