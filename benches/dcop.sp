ganilo dcop: headroom at the operating point (design review R1)
* ==========================================================================
* dcop.sp   headroom at the operating point
* ==========================================================================
.include benches/stimulus.inc
.include spice/ganilo.spice

vdd  vdd 0 {vdd}
xctl iref thp thn clk vdd bench_ctl
xdac vtune dac_hold code=128
venv env 0 0
xsrc rfp rfn env rf_src vs=0 fc=60g
xg rfp rfn vtune clk thp thn q qb iref vdd 0 ganilo_rx

.control
option numdgt=10
op
* ---- HBTs: oscillator pair (collectors on the tank, bases AC-coupled) and
* injection pair (collectors on the tank, bases MIM-coupled from the pins)
let vbc = vector(4)
let vbc[0] = (v(xg.xosc.b1) - v(xg.tp))*1e3
let vbc[1] = (v(xg.xosc.b2) - v(xg.tn))*1e3
let vbc[2] = (v(xg.xgm.bp) - v(xg.tp))*1e3
let vbc[3] = (v(xg.xgm.bn) - v(xg.tn))*1e3
let k = 0
while k lt 4
  let x = vbc[k]
  let m = 400 - x
  echo "Vbc: $&x mV"
  echo "vbc_margin_mv = $&m"
  let k = k + 1
end
echo "(osc pair q1 q2, injection pair q1 q2)"

* ---- MOS that must stay saturated
foreach dev @n.xg.xbias.xnr.nsg13_lv_nmos[vsat] @n.xg.xbias.xnrc.nsg13_lv_nmos[vsat] @n.xg.xbias.xnm.nsg13_lv_nmos[vsat] @n.xg.xbias.xnmc.nsg13_lv_nmos[vsat] @n.xg.xosc.xmt.nsg13_lv_nmos[vsat] @n.xg.xosc.xmd.nsg13_lv_nmos[vsat] @n.xg.xgm.xmn0.nsg13_lv_nmos[vsat] @n.xg.xgm.xmn1.nsg13_lv_nmos[vsat] @n.xg.xmix.xmr.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnb0.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnb1.nsg13_lv_nmos[vsat] @n.xg.xamp.xmns1.nsg13_lv_nmos[vsat] @n.xg.xamp.xmns2.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnr.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnc1.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnc2.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnt1.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnt2.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnk1.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnr1.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnk2.nsg13_lv_nmos[vsat] @n.xg.xamp.xmnr2.nsg13_lv_nmos[vsat] @n.xg.xamp.xmncd.nsg13_lv_nmos[vsat]
  let x = $dev*1e3
  echo "$dev: Vds - Vdsat is $&x mV"
  echo "sat_mv = $&x"
end
foreach dev @n.xg.xbias.xpd.nsg13_lv_pmos[vsat] @n.xg.xbias.xpgm.nsg13_lv_pmos[vsat] @n.xg.xbias.xposc.nsg13_lv_pmos[vsat] @n.xg.xbias.xpmix.nsg13_lv_pmos[vsat] @n.xg.xbias.xpamp.nsg13_lv_pmos[vsat] @n.xg.xgm.xmp0.nsg13_lv_pmos[vsat] @n.xg.xgm.xmp1.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpb0.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpta.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpa1.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpa2.nsg13_lv_pmos[vsat] @n.xg.xamp.xmptb.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpb1.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpb2.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpr.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpt1.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpt2.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpq1.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpq2.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpcb.nsg13_lv_pmos[vsat] @n.xg.xamp.xmpn.nsg13_lv_pmos[vsat]
  let x = $dev*1e3
  echo "$dev: Vds - Vdsat is $&x mV"
  echo "sat_mv = $&x"
end
.endc
.end
