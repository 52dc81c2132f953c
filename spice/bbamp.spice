* ==========================================================================
* bbamp.spice   folded-cascode baseband amplifier with CMFB
* ==========================================================================
.subckt bbamp inp inn outp outn ib vdd vss

* --- bias: ib diode and the pmos reference line pb
* L=1u, 8u fingers: v(ib) ≈ 0.42 V tt, 0.47 V ss_cold (<= 0.88 V)
xmnb0 ib ib vss vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* half of xmnb0: ≈ 47 uA into the pmos diode
xmnb1 pb ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 2 unit fingers; Vov ≈ 0.17 V, Vdsat ≈ 0.19 V for every pb mirror
xmpb0 pb pb vdd vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* --- input pair A: tail 48 unit fingers ≈ 1.1 mA
xmpta ta pb vdd vdd sg13_lv_pmos w=288u l=0.3u ng=48 as=56.52p ad=54.72p ps=318.8u pd=306.2u
* W=200u (25 x 8u), L=0.2u: gm ≈ 7.3 mS at 0.55 mA. The width is set by the input capacitance
* (≈ 2.2 fF per um with Miller; R_mix·C_in <= 0.5 ns), L=0.2u by the offset (the kit's 2 nm
* dL draw dominates at 0.13-0.15u)
xmpa1 xn inp ta ta sg13_lv_pmos w=200u l=0.2u ng=25 as=39.2p ad=39.2p ps=217.8u pd=217.8u
xmpa2 xp inn ta ta sg13_lv_pmos w=200u l=0.2u ng=25 as=39.2p ad=39.2p ps=217.8u pd=217.8u

* --- feedback pair B: tail 10 unit fingers ≈ 0.23 mA
xmptb tb pb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
* W=21u L=0.2u: strong inversion (Vov ≈ 0.16 V, gm ≈ gm_A/6), so the feedback signal
* (≈ 0.1 V differential at -30 dBm) stays in its linear range; gates at beta·v(out) ≈ 0.17 V
xmpb1 xp fbp tb tb sg13_lv_pmos w=21u l=0.2u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
xmpb2 xn fbn tb tb sg13_lv_pmos w=21u l=0.2u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u

* --- folding sinks, set by a replica of the currents they must carry
* 18 x 12u, L=1.5u: ≈ 0.80 mA each (pair A/2 + pair B/2 + loads); long L for matching and
* small CLM; Vdsat ≈ 0.19 V at v(x) ≈ 0.29 V
xmns1 xp ns vss vss sg13_lv_nmos w=216u l=1.5u ng=18 as=44.64p ad=41.04p ps=247.4u pd=222.8u
xmns2 xn ns vss vss sg13_lv_nmos w=216u l=1.5u ng=18 as=44.64p ad=41.04p ps=247.4u pd=222.8u
* replica: 2 unit fingers = 1/18 of the 36 fingers' worth a side (24 + 5 + 5 + 2 at
* balance), into one sink finger;
* 7.2 kohm (rppd) gives the replica pmos the tails' Vsd, so the sinks track the pmos
* currents over corners and the CMFB only trims the rest
xmpr nrp pb vdd vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xrrep nrp ns vss rppd w=1u l=27.65u
xmnr ns ns vss vss sg13_lv_nmos w=12u l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* --- cascodes: W=24u L=0.2u at ≈ 0.14 mA: Vdsat ≈ 0.14 V, small drain on the outputs
xmnc1 outp ncas xp vss sg13_lv_nmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xmnc2 outn ncas xn vss sg13_lv_nmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* --- output loads, L=0.2u to keep the output capacitance down: fixed 24u on pb (≈ 0.11 mA)
* --- and CMFB-controlled 16u on ctg (≈ 0.03 mA tt, range 0 to ≈ 0.1 mA). No pmos
* --- cascode: it would cost the -30 dBm swing (± 0.2 V a side) at ss_cold
xmpt1 outp pb vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmpt2 outn pb vdd vdd sg13_lv_pmos w=24u l=0.2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmpq1 outp ctg vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmpq2 outn ctg vdd vdd sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* --- feedback divider: R1 ≈ 84 kohm, R2 ≈ 24 kohm (rhigh 1u wide; ratio only), beta ≈ 0.22
xr1p outp fbtp vss rhigh w=1u l=57u
xr2p fbtp vss vss rhigh w=1u l=16u
xr1n outn fbtn vss rhigh w=1u l=57u
xr2n fbtn vss vss rhigh w=1u l=16u
* 3 fF MIM across R1: the divider is left under-compensated (the feedback falls above
* ≈ 150 MHz), which lifts the -3 dB point by ≈ 20 % at <= 1.6 dB of peaking
xc1p outp fbtp cap_cmim w=1.41u l=1.41u
xc1n outn fbtn cap_cmim w=1.41u l=1.41u
* 50 ohm series resistors: the gate nodes fbp/fbn drive pair B only (loop probe points)
xrsp fbtp fbp vss rsil w=1u l=6u
xrsn fbtn fbn vss rsil w=1u l=6u

* --- CMFB: DDA pairs on outp/outn against vcm; tails ≈ 24 uA each (L=0.5u on the ib line,
* --- Vdsat ≈ 0.15 V); W=3u L=0.7u: low Vgs (tail margin at ss), ≈ 5 fF on each output
xmnt1 tc1 ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmnt2 tc2 ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmnk1 vdd outp tc1 vss sg13_lv_nmos w=3u l=0.7u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmnr1 cb vcm tc1 vss sg13_lv_nmos w=3u l=0.7u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmnk2 vdd outn tc2 vss sg13_lv_nmos w=3u l=0.7u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xmnr2 cb vcm tc2 vss sg13_lv_nmos w=3u l=0.7u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* pmos diode of the reference-side current (k ≈ 2 into xmpq): output CM up -> less load current
xmpcb cb cb vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 50 ohm: ctg drives the gates of xmpq1/xmpq2 only (CM loop probe point)
xrsc cb ctg vss rsil w=1u l=6u
* output CM reference 0.615·vdd (rhigh 60/96 um, ≈ 230 kohm, 5.2 uA): the middle of the
* output window at every supply
xrvt vdd vcm vss rhigh w=1u l=60u
xrvb vcm vss vss rhigh w=1u l=96u

* --- cascode bias: 1 unit finger (≈ 23 uA) through a diode at the cascodes' density and
* --- 12.2 kohm (rppd): v(x) ≈ 0.29 V, the sinks' Vdsat + 0.1 V
xmpn ncas pb vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmncd ncas ncas nr vss sg13_lv_nmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnr nr vss vss rppd w=1u l=47.35u

.ends bbamp
