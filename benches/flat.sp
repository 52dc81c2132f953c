ganilo flat: gain at the free-running frequency against power
* Trim search: measures f0 at code 128 with the source at zero amplitude, then
* injects bursts at f0 of -50, -45 and -30 dBm. Gain: the bbamp's differential
* output over the last 5 ns of RF on, less its mean over the last 5 ns of the
* RF-off run, over V_src. Rows flat50 (-50 less -45 dBm) and flat30 (-30 less
* -45 dBm). Also printed (R4): V_src, the pin amplitude and the leakage.
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param vsig = 0                $ source open-circuit peak, set per run
.param fcar = 60g              $ carrier, set per run
.param ton = 2.5n              $ burst 50% edge: oscillator started and settled
.param toff = 1                $ burst end (beyond every run)
.csparam ton = ton
.csparam vs_m50 = vs_m50
.csparam vs_m45 = vs_m45
.csparam vs_m30 = vs_m30
.csparam tmaxf = tmax_s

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
let tb = 12n                   $ burst: locks in a few ns at zero offset
let f0 = 0
let bboff = 0
let gains = vector(3)
let levels = vector(3)
let levels[0] = vs_m50
let levels[1] = vs_m45
let levels[2] = vs_m30

* ---- f0 and the RF-off baseline (source at zero amplitude)
alterparam vsig = 0
reset
save v(xg.tp) v(xg.tn) v(xg.bbp) v(xg.bbn) v(rfp) v(rfn)
let tstop = ton + tw + 0.5n
tran $&tmaxf $&tstop 0 $&tmaxf
let vd = v(xg.tp) - v(xg.tn)
meas tran ta when vd=0 rise=1 td=$&ton
meas tran tb0 when vd=0 rise=101 td=$&ton
let f0[0] = 100/(tb0 - ta)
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

* ---- bursts at f0: -50, -45, -30 dBm
let k = 0
while k lt 3
  let vs = levels[k]
  let tstop = ton + tb
  let tfin = tstop - tw
  alterparam fcar = $&f0
  alterparam vsig = $&vs
  reset
  save v(xg.bbp) v(xg.bbn) v(rfp) v(rfn)
  tran $&tmaxf $&tstop 0 $&tmaxf
  let vbb = v(xg.bbp) - v(xg.bbn)
  let vpin = v(rfp) - v(rfn)
  meas tran m_bbon avg vbb from=$&tfin to=$&tstop
  meas tran m_pinpp pp vpin from=$&tfin to=$&tstop
  let cg = 20*log10((m_bbon - bboff)/vs)
  let gains[k] = cg
  let vs_mv = vs*1e3
  let pin_mv = m_pinpp/2*1e3
  echo "V_src $&vs_mv mV: gain $&cg dB, pin amplitude $&pin_mv mV"
  echo "vsrc_mv = $&vs_mv"
  echo "pin_mv = $&pin_mv"
  destroy all
  let k = k + 1
end
let dev50 = gains[0] - gains[1]
let dev30 = gains[2] - gains[1]
echo "dev50_db = $&dev50"
echo "dev30_db = $&dev30"
.endc
.end
