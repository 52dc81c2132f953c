ganilo slicer_offset: input-referred offset of the slicer alone
* ==========================================================================
* slicer_offset.sp   slicer offset search and supply current
* ==========================================================================
.include benches/stimulus.inc
.include spice/slicer.spice

.param vicm = '0.615*vdd'      $ bbamp output common mode
.param gpic = 0                $ coupled inputs at t = 0, set per run
.param gnic = 0

* ---- supply, threshold pins and clock
vdd  vdd  0    {vdd}
vthp thp  0    {vthp}
vthn thn  0    {vthn}
vclk ck0  0    pulse(0 {vdd} {tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk ck0  clk  50

* ---- input pins at the bbamp common mode
vicm icm  0    {vicm}
vinp inp  icm  pwl(0 0 1n 0)
vinn inn  icm  pwl(0 0 1n 0)
xs   inp  inn  thp thn clk q qb vdd 0 slicer

* ---- coupled inputs
* Each search step starts the coupled inputs at their operating point plus the tested
* difference, as after a long-held input: the preamplifier needs no settling.
.ic v(xs.xfr.gp)={gpic} v(xs.xfr.gn)={gnic}

.control
option numdgt=10
* Search variables live in the const plot and change by index, so they outlive each
* run's plot.
let tmax  = 2p
let tstop = 3.3n
let tread = 3.25n
let nbis  = 10
let span  = 16m
let fails = 0
let partial = 0
let vsup  = 0
let thr   = 0
let gpop  = 0
let gnop  = 0
let lo    = 0
let hi    = 0
let vd    = 0
let k     = -2

* ---- operating point
op
let vsup[0] = v(vdd)
let thr[0]  = v(thp) - v(thn)
let gpop[0] = v(xs.xfr.gp)
let gnop[0] = v(xs.xfr.gn)
let cm_mv   = (v(xs.xfr.gp) + v(xs.xfr.gn))/2*1e3
echo "coupled inputs at $&cm_mv mV"
let lo[0] = thr - span
let hi[0] = thr + span
destroy all

* ---- bisection on the coupled differential input
* Three clocks a step; the third decision is read 0.75 ns after its edge, so the
* first one, made from the operating point, does not count.
while k lt nbis
  if k eq -2
    let vd[0] = lo
  end
  if k eq -1
    let vd[0] = hi
  end
  if k ge 0
    let vd[0] = (lo + hi)/2
  end
  let gpi = gpop + vd/2
  let gni = gnop - vd/2
  alterparam gpic = $&gpi
  alterparam gnic = $&gni
  reset
  tran $&tmax $&tstop 0 $&tmax
  let tlast = time[length(time)-1]
  if tlast lt tstop*0.999
    echo "transient stopped at $&tlast"
    let fails[0] = fails + 1
  end
  let qk = -1
  let qbk = -1
  meas tran qk find v(q) at=$&tread
  meas tran qbk find v(qb) at=$&tread
  if qk lt -0.5 or qbk lt -0.5
    echo "decision not read at vd = $&vd"
    let fails[0] = fails + 1
  end
  let one = qk gt qbk
  if abs(qk - qbk) lt 0.8*vsup
    echo "q and qb not full swing at vd = $&vd: $&qk $&qbk"
    let partial[0] = partial + 1
  end
  if k eq -2 and one eq 1
    echo "bracket: q = 1 at the low end"
    let fails[0] = fails + 1
  end
  if k eq -1 and one eq 0
    echo "bracket: q = 0 at the high end"
    let fails[0] = fails + 1
  end
  if k ge 0
    if one eq 1
      let hi[0] = vd
    else
      let lo[0] = vd
    end
  end
  destroy all
  let k[0] = k + 1
end
let trip_mv   = (lo + hi)/2*1e3
let offset_mv = trip_mv - thr*1e3

* ---- supply current at 1 GHz
* Inputs 40 mV either side of the threshold at the pins, changing every clock:
* the output latch toggles at each decision.
alterparam gpic = $&gpop
alterparam gnic = $&gnop
reset
alter @vinp[pwl] = [ 0 0 0.1n 0 0.12n 26m 1.1n 26m 1.12n -14m 2.1n -14m 2.12n 26m 3.1n 26m 3.12n -14m 4.1n -14m 4.12n 26m ]
alter @vinn[pwl] = [ 0 0 0.1n 0 0.12n -26m 1.1n -26m 1.12n 14m 2.1n 14m 2.12n -26m 3.1n -26m 3.12n 14m 4.1n 14m 4.12n -26m ]
tran $&tmax 5.2n 0 $&tmax
let tlast = time[length(time)-1]
if tlast lt 5.2n*0.999
  echo "transient stopped at $&tlast"
  let fails[0] = fails + 1
end
let iavg = 1
meas tran iavg avg i(vdd) from=1.1n to=5.1n
if iavg gt 0
  echo "supply current not measured"
  let fails[0] = fails + 1
end
let i_ua = -iavg*1e6

* ---- figures
if fails eq 0
  echo "trip_mv = $&trip_mv"
  echo "offset_mv = $&offset_mv"
  echo "partial = $&partial"
  echo "i_ua = $&i_ua"
else
  echo "search failed: $&fails faults, no figure"
end
rusage time traniter tranpoints
.endc
.end
