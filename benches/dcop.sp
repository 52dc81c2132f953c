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
let vbc[0] = (v(xg.xfe.xosc.b1) - v(xg.xfe.tp))*1e3
let vbc[1] = (v(xg.xfe.xosc.b2) - v(xg.xfe.tn))*1e3
let vbc[2] = (v(xg.xfe.xgm.bp) - v(xg.xfe.tp))*1e3
let vbc[3] = (v(xg.xfe.xgm.bn) - v(xg.xfe.tn))*1e3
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
foreach dev @n.xg.xfe.xbias.xnr.nsg13_lv_nmos[vsat] @n.xg.xfe.xbias.xnrc.nsg13_lv_nmos[vsat] @n.xg.xfe.xbias.xnm.nsg13_lv_nmos[vsat] @n.xg.xfe.xbias.xnmc.nsg13_lv_nmos[vsat] @n.xg.xfe.xosc.xmt.nsg13_lv_nmos[vsat] @n.xg.xfe.xosc.xmd.nsg13_lv_nmos[vsat] @n.xg.xfe.xgm.xmn0.nsg13_lv_nmos[vsat] @n.xg.xfe.xgm.xmn1.nsg13_lv_nmos[vsat] @n.xg.xfe.xmix.xmr.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnb0.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnb1.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmns1.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmns2.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnr.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnc1.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnc2.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnt1.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnt2.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnk1.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnr1.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnk2.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmnr2.nsg13_lv_nmos[vsat] @n.xg.xfe.xamp.xmncd.nsg13_lv_nmos[vsat]
  let x = $dev*1e3
  echo "$dev: Vds - Vdsat is $&x mV"
  echo "sat_mv = $&x"
end
foreach dev @n.xg.xfe.xbias.xpd.nsg13_lv_pmos[vsat] @n.xg.xfe.xbias.xpgm.nsg13_lv_pmos[vsat] @n.xg.xfe.xbias.xposc.nsg13_lv_pmos[vsat] @n.xg.xfe.xbias.xpmix.nsg13_lv_pmos[vsat] @n.xg.xfe.xbias.xpamp.nsg13_lv_pmos[vsat] @n.xg.xfe.xgm.xmp0.nsg13_lv_pmos[vsat] @n.xg.xfe.xgm.xmp1.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpb0.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpta.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpa1.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpa2.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmptb.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpb1.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpb2.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpr.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpt1.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpt2.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpq1.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpq2.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpcb.nsg13_lv_pmos[vsat] @n.xg.xfe.xamp.xmpn.nsg13_lv_pmos[vsat]
  let x = $dev*1e3
  echo "$dev: Vds - Vdsat is $&x mV"
  echo "sat_mv = $&x"
end
.endc
.end
