ganilo stop: the oscillator pair's simulator stop, reproduced alone
* ==========================================================================
* stop.sp   oscillator npn13G2 stop at a source breakpoint
* ==========================================================================
.include benches/stimulus.inc

.param code  = 224
.param tbk_p = 1e12
.param tbk_a = 0
.param tbk_z = 0
.param tbk   = 'tbk_p*1e-12 + tbk_a*1e-18 + tbk_z*1e-24'
.param cload = 15f

* ---- DUT: core and tank, ideal bias and vtune -----------------------------
vdd    vdd  0   {vdd}
iib    vdd  ib  {iref_a}
xdac   vtune  dac_hold  code={code}
xind   tp   tn  vdd  tank_ind
xosc   tp   tn  vtune  ib  vdd  0  osc_core
* injector, mixer and wires, as capacitance
ctp    tp   0   {cload}
ctn    tn   0   {cload}
* start-up kick with no corner, so that it sets no breakpoint
bkick  tn   tp  i = ikick*exp(-((time - 11p)/0.6p)**2)

* ---- breakpoint source ----------------------------------------------------
* Drives only its own resistor. Its corner at tbk is a breakpoint, as a
* clock or envelope corner is in the benches: the step before it ends 35 as
* short of it, and the pair's VBIC fails to converge on the 35 as step.
vbk    bk   0   pwl(0 0 {tbk} 0 {tbk+20p} 1)
rbk    bk   0   1k

.control
option numdgt=12

* ---- edits: trap, gear, reltol 1e-3, tmax 0.25 ps, tank load +-2 fF --------
let e_gear = vector(6)*0
let e_rtol = vector(6)*0 + 1e-4
let e_tmax = vector(6)*0 + 0.5p
let e_cld  = vector(6)*0 + 15f
let e_gear[1] = 1
let e_rtol[2] = 1e-3
let e_tmax[3] = 0.25p
let e_cld[4]  = 17f
let e_cld[5]  = 13f
let ngrid = 40
let tgrid = vector(40)
let vbcg  = vector(40)
let nstop = vector(6)
let nfix  = vector(6)
let vbc_stop = vector(2)
let vbc_stop[0] = 9
let vbc_run = vector(2)
let tfix  = 20n
let tref  = 1.45n
let sliver = 35e-18

let ke = 0
while ke lt 6
  let rt = e_rtol[ke]
  let hm = e_tmax[ke]
  let cl = e_cld[ke]
  alterparam cload = $&cl

  * ---- reference: no breakpoint; 40 of its accepted points, 30 ps before
  * its end, are the grid
  alterparam tbk_p = 1e12
  alterparam tbk_a = 0
  alterparam tbk_z = 0
  reset
  if e_gear[ke] gt 0.5
    option method=gear
  else
    option method=trap
  end
  option reltol=$&rt
  save v(tp) v(tn) v(xosc.b1) v(xosc.b2)
  tran $&hm $&tref 0 $&hm
  let nref = length(time)
  if time[nref - 1] lt tref*0.999999
    echo "ERROR: edit $&ke: reference run stopped"
  end
  let i0 = nref - ngrid - floor(30p/hm)
  let k = 0
  while k lt ngrid
    let tgrid[k] = time[i0 + k]
    let vb1 = v(xosc.b1)[i0 + k] - v(tp)[i0 + k]
    let vb2 = v(xosc.b2)[i0 + k] - v(tn)[i0 + k]
    if vb2 gt vb1
      let vbcg[k] = vb2
    else
      let vbcg[k] = vb1
    end
    let k = k + 1
  end
  destroy all

  * ---- reproduction: one breakpoint 35 as after each grid point
  let k = 0
  let nstop[ke] = 0
  while k lt ngrid
    let tb = tgrid[k] + sliver
    let ts = tgrid[k] + 5p
    * the corner time in three parts: a substitution keeps six digits
    let tb_p = floor(tb/1e-12)
    let tb_a = floor((tb - tb_p*1e-12)/1e-18)
    let tb_z = floor((tb - tb_p*1e-12 - tb_a*1e-18)/1e-24 + 0.5)
    alterparam tbk_p = $&tb_p
    alterparam tbk_a = $&tb_a
    alterparam tbk_z = $&tb_z
    reset
    if e_gear[ke] gt 0.5
      option method=gear
    else
      option method=trap
    end
    option reltol=$&rt
    save v(tp)
    tran $&hm $&ts 0 $&hm
    let tl = time[length(time) - 1]
    if tl lt tb
      let nstop[ke] = nstop[ke] + 1
      let tlps = tl*1e12
      let vk = vbcg[k]
      echo "edit $&ke: stop at $&tlps ps, pair's largest Vbc there $&vk V"
      if vk lt vbc_stop[0]
        let vbc_stop[0] = vk
      end
    else
      if vbcg[k] gt vbc_run[0]
        let vbc_run[0] = vbcg[k]
      end
    end
    destroy all
    let k = k + 1
  end

  * ---- fix: the same edit with no breakpoint, 20 ns
  alterparam tbk_p = 1e12
  alterparam tbk_a = 0
  alterparam tbk_z = 0
  reset
  if e_gear[ke] gt 0.5
    option method=gear
  else
    option method=trap
  end
  option reltol=$&rt
  save v(tp)
  tran $&hm $&tfix 0 $&hm
  let tl = time[length(time) - 1]
  let nfix[ke] = 1
  if tl lt tfix*0.999999
    let nfix[ke] = 0
  end
  destroy all
  let ns = nstop[ke]
  let nf = nfix[ke]
  echo "edit $&ke: stops with a breakpoint $&ns of 40; run without one completed $&nf"
  let ke = ke + 1
end
let vs = vbc_stop[0]
let vr = vbc_run[0]
echo "least Vbc at a stop $&vs V; largest Vbc at a breakpoint that ran on $&vr V"
* ---- figures ---------------------------------------------------------------
let stops = vecmin(nstop)
let held = vecmin(nfix)
echo "stops_with_breakpoint = $&stops"
echo "runs_without_breakpoint_completed = $&held"
.endc
.end
