ganilo range: locking range at -50 dBm, mid code, by search (design review R6)
* Trim search: measures f0 at code 128 with the source at zero amplitude, then
* bisects the offset on each side of f0 between 40 and 200 MHz with three
* 30 ns bursts: a burst holds lock when the phase of v(tp)-v(tn) against the
* carrier stays within 10 deg of its mean over the last 5 ns for the last
* 10 ns. Prints the largest offset held on each side (resolution 20 MHz; the
* lower bound, 40 MHz, is the lock bench's). tmax 0.5 ps in every run of the
* search, so the offsets are true to the f0 measured at that step.
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param vsig = 0                $ source open-circuit peak, set per run
.param fcar = 60g              $ carrier, set per run
.param ton = 2.5n              $ burst 50% edge: oscillator started and settled
.param toff = 1               $ burst end (beyond every run)
.csparam ton = ton
.csparam vs_m50 = vs_m50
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
* Gear with reltol 1e-3 in this deck: the trapezoidal rule with reltol 1e-4
* stopped with "timestep too small" in an oscillator npn13G2 (range tt, at
* 15.5 ns, in the first whole signoff run; gear still stopped at tt, 29 ns, in
* the CI run of commit 084490f: design notes, 26). Gear's frequency error (about -0.9% at 0.5 ps)
* cancels here: the carrier is placed from f0 measured in this deck with the
* same method.
option method=gear reltol=1e-3
let f0 = 0
let held = 0
let rng = vector(2)

* ---- f0 (source at zero amplitude)
alterparam vsig = 0
reset
save v(xg.tp) v(xg.tn)
let tstop = ton + (100 + 2)/50e9
tran $&tmaxf $&tstop 0 $&tmaxf
let vd = v(xg.tp) - v(xg.tn)
meas tran ta when vd=0 rise=1 td=$&ton
meas tran tb when vd=0 rise=101 td=$&ton
let f0[0] = 100/(tb - ta)
let f0_ghz = f0/1e9
echo "f0_ghz = $&f0_ghz"
destroy all

* ---- bisection on each side: lo holds, hi does not (until tested)
let side = 0
while side lt 2
  let sgn = 1 - 2*side
  let lo = 40e6
  let hi = 200e6
  let step = 0
  while step lt 3
    let offv = sgn*(lo + hi)/2
    let fc = f0 + offv
    let tstop = ton + 30n
    let tfin = tstop - 5n
    let tchk = tstop - 10n
    alterparam fcar = $&fc
    alterparam vsig = $&vs_m50
    reset
    save v(xg.tp) v(xg.tn)
    tran $&tmaxf $&tstop 0 $&tmaxf
    linearize v(xg.tp) v(xg.tn)
    let vd = v(xg.tp) - v(xg.tn)
    let wc = 2*pi*fc
    let ci = integ(vd*cos(wc*time))
    let cq = integ(vd*sin(wc*time))
    let n = floor(4/(fc*tmaxf) + 0.5)
    let ih = length(ci) - 1
    let il = ih - n
    let ph = cph((ci[n,ih] - ci[0,il]) + j(cq[n,ih] - cq[0,il]))*180/pi
    let tt = time[n,ih]
    let last = tt ge tfin
    let th = mean(ph*last)/mean(last)
    let held[0] = 1 - vecmax((abs(ph - th) gt 10)*(tt ge tchk))
    destroy all
    let offm = offv/1e6
    echo "burst at f0 + $&offm MHz: held $&held"
    if held gt 0.5
      let lo = abs(offv)
    else
      let hi = abs(offv)
    end
    let step = step + 1
  end
  let rng[side] = lo/1e6
  let side = side + 1
end
let rup = rng[0]
let rdn = rng[1]
echo "largest offset held: +$&rup MHz, -$&rdn MHz"
echo "range_mhz = $&rup"
echo "range_mhz = $&rdn"
.endc
.end
