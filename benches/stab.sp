ganilo stab: stability of the baseband amplifier's loops, and its bandwidth
* ==========================================================================
* stab.sp   loop stability, bandwidth, coupling and start-up
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

vdd  vdd 0 {vdd}
xctl iref thp thn clk vdd bench_ctl
xdac vtune dac_hold code=128
venv env 0 0
xsrc rfp rfn env rf_src vs=0 fc=60g
xg rfp rfn vtune clk thp thn q qb iref vdd 0 ganilo_rx
iip 0 xg.xfe.ifp dc 0 ac 0
iin 0 xg.xfe.ifn dc 0 ac 0
* slicer coupling: an AC current into the bbamp outputs (second issue of the
* plan's review, case 1: tau >= 100 us at every corner)
iop 0 xg.xfe.bbp dc 0 ac 0
ion 0 xg.xfe.bbn dc 0 ac 0
* Loops by Middlebrook's double injection in Tian's form, through the 50 ohm
* rsil probes of the bbamp: T = (Tv*Ti - 1)/(Tv + Ti + 2).
* injection sources, all at AC 0 until a run switches one on
ivp xg.xfe.xamp.fbtp xg.xfe.xamp.fbp dc 0 ac 0
ivn xg.xfe.xamp.fbtn xg.xfe.xamp.fbn dc 0 ac 0
ijp 0 xg.xfe.xamp.fbp dc 0 ac 0
ijn 0 xg.xfe.xamp.fbn dc 0 ac 0
ivc xg.xfe.xamp.cb xg.xfe.xamp.ctg dc 0 ac 0
iic 0 xg.xfe.xamp.ctg dc 0 ac 0
* Rs replica, 1 A AC: v(rr) = Rs(f)
xrrep rr 0 0 rsil w=1u l=6u
irr 0 rr dc 0 ac 1

* oscillator start-up: differential AC currents into the tank nodes and
* into the pair's bases, at AC 0 until a run switches them on
iyt1 0 xg.xfe.tp      dc 0 ac 0
iyt2 0 xg.xfe.tn      dc 0 ac 0
iyb1 0 xg.xfe.xosc.b1 dc 0 ac 0
iyb2 0 xg.xfe.xosc.b2 dc 0 ac 0

.control
op
* 1: closed-loop differential gain and -3 dB bandwidth
alter iip acmag=1m
alter iin acmag=1m
alter iin acphase=180
ac dec 40 1e4 1e11
let rs = v(rr)
let gdb = db((v(xg.xfe.bbp)-v(xg.xfe.bbn))/(v(xg.xfe.ifp)-v(xg.xfe.ifn)))
meas ac gain_db find gdb at=1e6
let lim = gain_db-3
meas ac f3db when gdb=lim fall=1
meas ac gpeak max gdb
let bw_mhz = f3db/1e6
let peak_db = gpeak-gain_db
alter iip acmag=0
alter iin acmag=0
* 2: differential voltage injection
alter ivp acmag=1
alter ivn acmag=1
alter ivn acphase=180
ac dec 40 1e4 1e11
let vx = (v(xg.xfe.xamp.fbp)-v(xg.xfe.xamp.fbn))/2
let tv_dm = -(vx - ac1.rs)/vx
alter ivp acmag=0
alter ivn acmag=0
* 3: differential current injection
alter ijp acmag=1
alter ijn acmag=1
alter ijn acphase=180
ac dec 40 1e4 1e11
let iy = ((v(xg.xfe.xamp.fbtp)-v(xg.xfe.xamp.fbp))-(v(xg.xfe.xamp.fbtn)-v(xg.xfe.xamp.fbn)))/2/ac1.rs
let ti_dm = -iy/(1+iy)
alter ijp acmag=0
alter ijn acmag=0
* 4: common-mode voltage injection (cb -> ctg)
alter ivc acmag=1
ac dec 40 1e4 1e11
let vx = v(xg.xfe.xamp.ctg)
let tv_cm = -(vx - ac1.rs)/vx
alter ivc acmag=0
* 5: common-mode current injection
alter iic acmag=1
ac dec 40 1e4 1e11
let iy = (v(xg.xfe.xamp.cb)-v(xg.xfe.xamp.ctg))/ac1.rs
let ti_cm = -iy/(1+iy)
* loop gains and margins
let t_dm = (ac2.tv_dm*ac3.ti_dm-1)/(ac2.tv_dm+ac3.ti_dm+2)
let t_cm = (ac4.tv_cm*ti_cm-1)/(ac4.tv_cm+ti_cm+2)
let tdm_db = db(t_dm)
let tcm_db = db(t_cm)
let tdm_ph = cph(t_dm)*180/pi
let tcm_ph = cph(t_cm)*180/pi
meas ac tdm0_db find tdm_db at=1e4
meas ac tcm0_db find tcm_db at=1e4
meas ac fu_dm when tdm_db=0 fall=1
meas ac fu_cm when tcm_db=0 fall=1
meas ac ph_dm find tdm_ph at=fu_dm
meas ac ph_cm find tcm_ph at=fu_cm
let pm_dm_deg = 180 + ph_dm
let pm_cm_deg = 180 + ph_cm
let fu_dm_mhz = fu_dm/1e6
let fu_cm_mhz = fu_cm/1e6
echo fu_dm_mhz = $&fu_dm_mhz
echo fu_cm_mhz = $&fu_cm_mhz
echo peak_db = $&ac1.peak_db
echo pm_dm_deg = $&pm_dm_deg
echo pm_cm_deg = $&pm_cm_deg
echo bw_mhz = $&ac1.bw_mhz
echo gain_db = $&ac1.gain_db
alter iic acmag=0
* 6: slicer input coupling: v(gp,gn)/v(bbp,bbn) falls 3 dB at 1/(2 pi tau)
alter iop acmag=1m
alter ion acmag=1m
alter ion acphase=180
ac dec 20 1 1e7
let hp = db((v(xg.xfe.xslc.gp)-v(xg.xfe.xslc.gn))/(v(xg.xfe.bbp)-v(xg.xfe.bbn)))
meas ac hpmax max hp
let hplim = hpmax - 3
meas ac fhp when hp=hplim rise=1
let tau_us = 1/(2*pi*fhp)*1e6
echo "slicer_tau_us = $&tau_us"
* 7: oscillator start-up loop gain at codes 0, 128 and 255, vtune held by
* the DAC's level behind its output resistance. G_net is the real part of
* the differential admittance at the tank nodes where its imaginary part
* crosses zero. G_tank is the same with the pair's drive taken out: a second
* run drives the bases, and the sum that nulls the base voltage leaves the
* tank, its loads and the pair's passive part. Loop gain = G_neg/G_tank with
* G_neg = G_tank - G_net.
setplot const
let lg_vmid = @v.xdac.vdac[dc]
foreach lg_code 0 128 255
  setplot const
  let lg_vk = lg_vmid*$lg_code/128
  alter v.xdac.vdac dc = $&lg_vk
  op
  alter iyt1 acmag=0.5
  alter iyt2 acmag=0.5
  alter iyt2 acphase=180
  ac lin 2001 40g 80g
  set lg_plot = $curplot
  let vd = v(xg.xfe.tp) - v(xg.xfe.tn)
  let vb = v(xg.xfe.xosc.b1) - v(xg.xfe.xosc.b2)
  alter iyt1 acmag=0
  alter iyt2 acmag=0
  alter iyb1 acmag=0.5
  alter iyb2 acmag=0.5
  alter iyb2 acphase=180
  ac lin 2001 40g 80g
  alter iyb1 acmag=0
  alter iyb2 acmag=0
  let vd1 = {$lg_plot}.vd
  let vb1 = {$lg_plot}.vb
  let vd2 = v(xg.xfe.tp) - v(xg.xfe.tn)
  let vb2 = v(xg.xfe.xosc.b1) - v(xg.xfe.xosc.b2)
  let ytot = 1/vd1
  let ypas = 1/(vd1 - vb1/vb2*vd2)
  let y_im = imag(ytot)
  let g_net = real(ytot)
  let g_pas = real(ypas)
  let f_res = 0
  meas ac f_res when y_im=0 cross=1
  let lg = 0
  if f_res gt 0
    meas ac g_n find g_net at=f_res
    meas ac g_t find g_pas at=f_res
    if g_t gt 0
      let lg = 1 - g_n/g_t
    end
  end
  if lg gt 0
    let f_ghz = f_res/1e9
    echo "code $lg_code: tank resonance $&f_ghz GHz, loop gain $&lg"
    echo "osc_loop_gain = $&lg"
  else
    echo "ERROR: no tank resonance or tank conductance at code $lg_code, so no osc_loop_gain"
  end
end
alter v.xdac.vdac dc = $&lg_vmid
.endc
.end
