ganilo slicer: slicer decisions on the -50 dBm preamble and zeros
* Trim search: f0 at code 128 with the source at zero amplitude, then one
* -50 dBm burst at f0 + 25 MHz: 30 ns of ones, then 10 ns of zeros. The deck
* reads q 0.75 ns after each rising clock edge; counted decisions are those
* from 20 ns after the rising envelope edge to the falling edge (ones), and
* from 2 ns after the falling edge to the end (zeros). Offset untrimmed; the
* row runs 10 fixed-seed mismatch samples at every corner.
.include benches/stimulus.inc
.include spice/ganilo.spice

.param code = 128
.param vsig = 0                $ source open-circuit peak, set per run
.param fcar = 60g              $ carrier, set per run
.param gpic = 0                $ coupled slicer inputs at t = 0, set per run
.param gnic = 0
.param ton = 2.5n                $ burst 50% edge: oscillator started and settled
.param tone = 30n              $ ones
.param tzero = 10n             $ then zeros
.csparam ton = ton
.csparam tone = tone
.csparam tzero = tzero
.csparam tclk = tclk
.csparam vs_m50 = vs_m50
.csparam tmaxf = tmax_s
.csparam vsup = vdd

vdd  vdd 0 {vdd}
xctl iref thp thn clk vdd bench_ctl
xcode d7 d6 d5 d4 d3 d2 d1 d0 code_pins code={code}
venv env 0 pwl(0 0 {ton-tenv/2} 0 {ton+tenv/2} 1 {ton+tone-tenv/2} 1 {ton+tone+tenv/2} 0)
xsrc rfp rfn env rf_src vs={vsig} fc={fcar}
xg rfp rfn d7 d6 d5 d4 d3 d2 d1 d0 clk thp thn q qb iref vdd 0 ganilo
ikick xg.tn xg.tp pulse(0 {ikick} 10p 0.5p 0.5p 0.5p 1)
xhold xg.vtune start_hold thold=1.5n
* coupled slicer inputs at the start of each run (stimulus.inc)
.ic v(xg.xslc.gp)={gpic} v(xg.xslc.gn)={gnic}

.control
option numdgt=10
* Gear with reltol 1e-3 in this deck: the trapezoidal rule with reltol 1e-4
* stopped with "timestep too small" in an oscillator npn13G2 (slicer ff_cold,
* mismatch sample 1, at 39 ns, in the first whole signoff run). Gear's frequency error (about
* -0.9% at 0.5 ps) cancels here: the carrier is placed from f0 measured in
* this deck with the same method.
option method=gear reltol=1e-3
let f0 = 0

* ---- operating point of the coupled slicer inputs
let gpop = 0
let gnop = 0
let gpst = 0
let gnst = 0
op
let gpop[0] = v(xg.xslc.gp)
let gnop[0] = v(xg.xslc.gn)
destroy all

* ---- f0 and the settled RF-off state (source at zero amplitude)
alterparam vsig = 0
alterparam gpic = $&gpop
alterparam gnic = $&gnop
reset
save v(xg.tp) v(xg.tn) v(xg.xslc.gp) v(xg.xslc.gn)
let tstop = 8n
tran $&tmaxf $&tstop 0 $&tmaxf
let vd = v(xg.tp) - v(xg.tn)
meas tran ta when vd=0 rise=1 td=$&ton
meas tran tb when vd=0 rise=101 td=$&ton
let f0[0] = 100/(tb - ta)
meas tran gps avg v(xg.xslc.gp) from=6n to=8n
meas tran gns avg v(xg.xslc.gn) from=6n to=8n
let gpst[0] = gps
let gnst[0] = gns
let f0_ghz = f0/1e9
let dgp = (gpst - gpop)*1e3
let dgn = (gnst - gnop)*1e3
echo "f0_ghz = $&f0_ghz"
echo "coupled slicer inputs move by $&dgp mV and $&dgn mV from the operating point to RF off"
destroy all

* ---- the burst at f0 + 25 MHz
let fc = f0 + 25e6
let tend = ton + tone + tzero
let gpi = 2*gpop - gpst
let gni = 2*gnop - gnst
alterparam fcar = $&fc
alterparam vsig = $&vs_m50
alterparam gpic = $&gpi
alterparam gnic = $&gni
reset
save v(q) v(xg.bbp) v(xg.bbn)
tran $&tmaxf $&tend 0 $&tmaxf

* decisions: q read 0.75 ns after each rising clock edge (tclk/2 + k*tclk)
let nclk = floor((tend - tclk)/tclk)
let dec = vector(nclk)
let k = 0
while k lt nclk
  let tr = tclk/2 + k*tclk + 0.75n
  meas tran qk find v(q) at=$&tr
  let dec[k] = qk gt vsup/2
  let k = k + 1
end

* errors among the counted decisions
let errors = 0
let n1 = 0
let n0 = 0
let k = 0
while k lt nclk
  let te = tclk/2 + k*tclk
  if te ge ton + 20n and te le ton + tone
    let n1 = n1 + 1
    if dec[k] lt 0.5
      let errors = errors + 1
    end
  end
  if te ge ton + tone + 2n and te le tend
    let n0 = n0 + 1
    if dec[k] gt 0.5
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let t1a = ton + tone - 5n
let t1b = ton + tone
let t0a = tend - 5n
let vbb = v(xg.bbp) - v(xg.bbn)
meas tran bb1 avg vbb from=$&t1a to=$&t1b
meas tran bb0 avg vbb from=$&t0a to=$&tend
let step_mv = (bb1 - bb0)*1e3
echo "'1' step at the bbamp output $&step_mv mV; $&n1 ones and $&n0 zeros counted"
echo "errors = $&errors"
.endc
.end
