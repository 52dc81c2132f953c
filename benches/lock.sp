ganilo lock: lock time and conversion gain at -50 dBm, mid code
* Trim search: measures f0 at code 128 with the source at zero amplitude, then
* injects -50 dBm bursts at f0 +25, -25 MHz (30 ns) and +40, -40 MHz (50 ns).
* Lock time: from the burst's 50% edge until the phase of v(tp)-v(tn) against
* the carrier stays within 10 deg of its mean over the last 5 ns (a run holds
* lock times up to 5 ns short of its length: 25 and 45 ns, against limits of
* 20 and 40). Gain: the bbamp's differential output over the last 5 ns of RF
* on, less its mean over the last 5 ns of the RF-off run, over V_src. Also
* printed (design review R4): V_src, the pin amplitude while locked and the
* oscillator's leakage at the pins. The locking range is the range bench's.
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param vsig = 0                $ source open-circuit peak, set per run
.param fcar = 60g              $ carrier, set per run
.param ton = 2.5n              $ burst 50% edge: oscillator started and settled
.param toff = 1               $ burst end (beyond every run)
.csparam ton = ton
.csparam vs_m50 = vs_m50
.csparam tmaxf = tmax_f

vdd  vdd 0 {vdd}
xctl iref thp thn clk vdd bench_ctl
xcode d7 d6 d5 d4 d3 d2 d1 d0 code_pins code={code}
venv env 0 pwl(0 0 {ton-tenv/2} 0 {ton+tenv/2} 1 {toff} 1)
xsrc rfp rfn env rf_src vs={vsig} fc={fcar}
xg rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
ikick xg.tn xg.tp pulse(0 {ikick} 10p 0.5p 0.5p 0.5p 1)
xhold xg.vtune start_hold thold=1.5n

.control
option numdgt=10
* results kept in the const plot (indexed assignment), each run's plot destroyed
let tw = 5n                    $ final and baseline windows
let f0 = 0
let bboff = 0
let bbon = 0
let pinpp = 0

* ---- f0 and the RF-off baseline (source at zero amplitude)
alterparam vsig = 0
reset
save v(xg.tp) v(xg.tn) v(xg.bbp) v(xg.bbn) v(rfp) v(rfn)
let tstop = ton + tw + 0.5n
tran $&tmaxf $&tstop 0 $&tmaxf
let vd = v(xg.tp) - v(xg.tn)
meas tran ta when vd=0 rise=1 td=$&ton
meas tran tb when vd=0 rise=101 td=$&ton
let f0[0] = 100/(tb - ta)
let vbb = v(xg.bbp) - v(xg.bbn)
let vpin = v(rfp) - v(rfn)
let tbase = tstop - tw
meas tran bbo avg vbb from=$&tbase to=$&tstop
meas tran leakpp pp vpin from=$&tbase to=$&tstop
let bboff[0] = bbo
let leak_mv = leakpp/2*1e3
let f0_ghz = f0/1e9
echo "f0_ghz = $&f0_ghz"
echo "leak_mv = $&leak_mv"
destroy all

* ---- bursts at f0 + off; each sets tl (lock time, ns; 0 when the phase is
* already within 10 deg at the edge), th (final phase, deg), cg (gain, dB)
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
  let tb = 30n
  if k ge 2
    let tb = 50n
  end
  let tstop = ton + tb
  let tfin = tstop - tw
  alterparam fcar = $&fc
  alterparam vsig = $&vs_m50
  reset
  save v(xg.tp) v(xg.tn) v(xg.bbp) v(xg.bbn) v(rfp) v(rfn)
  tran $&tmaxf $&tstop 0 $&tmaxf
  let vbb = v(xg.bbp) - v(xg.bbn)
  let vpin = v(rfp) - v(rfn)
  meas tran m_bbon avg vbb from=$&tfin to=$&tstop
  meas tran m_pinpp pp vpin from=$&tfin to=$&tstop
  let bbon[0] = m_bbon
  let pinpp[0] = m_pinpp
  linearize v(xg.tp) v(xg.tn)
  let vd = v(xg.tp) - v(xg.tn)
  let wc = 2*pi*fc
  let ci = integ(vd*cos(wc*time))
  let cq = integ(vd*sin(wc*time))
  let n = floor(4/(fc*tmaxf) + 0.5)
  let hi = length(ci) - 1
  let lo = hi - n
  let ph = cph((ci[n,hi] - ci[0,lo]) + j(cq[n,hi] - cq[0,lo]))*180/pi
  let tt = time[n,hi]
  let last = tt ge tfin
  let th = mean(ph*last)/mean(last)
  let err = abs(ph - th)
  let tl = (vecmax((err gt 10)*tt) - ton)*1e9
  if tl lt 0
    let tl = 0
  end
  let cg = 20*log10((bbon - bboff)/vs_m50)
  let pin_mv = pinpp/2*1e3
  let offm = offv/1e6
  echo "burst at f0 + $&offm MHz: lock $&tl ns, phase $&th deg, gain $&cg dB, pin $&pin_mv mV"
  if k lt 2
    echo "t25_ns = $&tl"
    echo "cg_db = $&cg"
    echo "pin_mv = $&pin_mv"
  end
  if k ge 2
    echo "t40_ns = $&tl"
  end
  destroy all
  let k = k + 1
end
.endc
.end
