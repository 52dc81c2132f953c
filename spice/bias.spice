* ==========================================================================
* bias.spice   current references from the bench reference
* ==========================================================================
.subckt bias iref ib_gm ib_osc ib_mix ib_amp vdd vss

* ---- nmos reference: 4 units at 25 uA each, 20u/2u: moderate inversion, Vgs ~ Vth + 0.1 V
XNr ga ga vss vss sg13_lv_nmos w=80u l=2u ng=16 as=21.2p ad=15.2p ps=128.48u pd=86.08u
* stacked diodes on top (4 units): iref sits at two Vgs, so the mirror's cascode holds the
* mirror device at Vds = Vgs like the reference (a simple mirror read +16% at tt)
XNrc iref iref ga vss sg13_lv_nmos w=80u l=2u ng=16 as=21.2p ad=15.2p ps=128.48u pd=86.08u
* nmos mirror with cascode: 1 unit each, 25 uA into the pmos diode
XNm m1 ga vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XNmc pd iref m1 vss sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* ---- pmos diode: 1 unit, 80u/2u: Vsd(sat) ~ 0.1 V at 25 uA, so the outputs stay
* saturated down to 0.2 V across them; L for output resistance
XPd pd pd vdd vdd sg13_lv_pmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* ---- ib_gm: 4 units = 100 uA
XPgm ib_gm pd vdd vdd sg13_lv_pmos w=320u l=2u ng=64 as=66.8p ad=60.8p ps=386.72u pd=344.32u

* ---- ib_osc: 4 units = 100 uA
XPosc ib_osc pd vdd vdd sg13_lv_pmos w=320u l=2u ng=64 as=66.8p ad=60.8p ps=386.72u pd=344.32u

* ---- ib_mix: 4 units = 100 uA
XPmix ib_mix pd vdd vdd sg13_lv_pmos w=320u l=2u ng=64 as=66.8p ad=60.8p ps=386.72u pd=344.32u

* ---- ib_amp: 4 units = 100 uA
XPamp ib_amp pd vdd vdd sg13_lv_pmos w=320u l=2u ng=64 as=66.8p ad=60.8p ps=386.72u pd=344.32u
.ends bias
