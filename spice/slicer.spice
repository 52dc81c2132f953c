* slicer — clocked comparator with a bench threshold, for the baseband data and the lock flag
*
* Job: on each rising edge of clk (1 GHz, 0..vdd), decide q = 1 when (inp - inn), after the
*   on-chip AC coupling, exceeds (thp - thn); q/qb are full-swing levels from an SR latch and
*   hold for the whole period.
* Ports: inp inn   bbamp outputs, any DC level (MIM-coupled here)
*        thp thn   bench threshold, DC at a common mode of 0.3*vdd (0.36 V at 1.2 V)
*        clk       bench clock, 0..vdd, 20 ps edges; evaluation while clk is high
*        q qb      decision and its complement, full swing
*        vdd vss   supply
* Topology: split double-tail comparator. Stage 1 is two identical dynamic pmos integrators,
*   one for the signal pair (x/y) and one for the threshold pair (xt/yt), each with its own
*   tail; stage 2 compares (x - y) with (xt - yt) through four pmos pull-ups into a cross-coupled
*   latch; inverters and a NOR SR latch make q/qb. Splitting the integrators keeps the
*   threshold pair's current off the signal nodes, which doubles the stage-1 gain that divides
*   the stage-2 offsets, while equal integrators keep the threshold's scale at one.
* No bias current from the bias cell: the only static current is the pseudo-resistor replica
*   (about 0.4 uA).
.subckt slicer inp inn thp thn clk q qb vdd vss

* ---- clock buffers
* ckb: stage-1 tails and resets (tails on while clk is high); ck2 = clk delayed by two stages
* for the stage-2 tail, so stage 2 starts after the integrators do.
XPc1 ckb clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XNc1 ckb clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPc2 ck2 ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNc2 ck2 ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* ---- input coupling: blocks the DC offsets of mixer, LO self-mixing and bbamp
* 31.6 um square: 1.5 pF, 10x the signal pair's gate capacitance (alpha ~ 0.95 during evaluation)
XCp inp gp cap_cmim w=31.6u l=31.6u
XCn inn gn cap_cmim w=31.6u l=31.6u

* ---- common mode of the coupled inputs: midpoint of thp/thn
* 2 x 10 kohm: the replica's 0.4 uA moves cm by 2 mV only; the bench sees 12 mV / 20 kohm
XRd1 thp cm vss rppd w=0.5u l=19.2u
XRd2 cm thn vss rppd w=0.5u l=19.2u

* ---- pseudo-resistors gp/gn -> cm, set by a replica so R tracks temperature and corner
* rhigh 1.6 Mohm: replica current ~0.4 uA. The replica nmos runs in weak inversion; its fingers
* are 0.15u wide like the pseudo-resistors, so the narrow-width Vth shift cancels between them.
* Pseudo-resistor W/L = 1/267 against the replica's 32: R ~ 1e8 ohm at tt, and
* tau = R * (1.5 pF + gate) = 125..230 us over the four corners (>= 100 us asked)
XRb vdd vgn vss rhigh w=0.5u l=600u
XNrep vgn vgn cm vss sg13_lv_nmos w=63.9u l=2u ng=426 as=12.19p ad=12.14p ps=226.7u pd=225.8u
XNprp gp vgn cm vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNprn gn vgn cm vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- stage 1: two identical integrators (x/y signal, xt/yt threshold)
* tails 8u: x reaches 0.6 V within ~300 ps at ss_cold
XPta ta ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPtb tb ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* input pairs 30u/0.4u = 12 um2 a device: 0.64 mV sigma each (2.2 mV um), W/L = 75 for gm/I
* x rises faster when gn is lower, i.e. when inp - inn is positive
XP1a x gn ta vdd sg13_lv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XP1b y gp ta vdd sg13_lv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* threshold pair, same size: xt rises faster when thp - thn is positive
XP2a xt thn tb vdd sg13_lv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XP2b yt thp tb vdd sg13_lv_pmos w=30u l=0.4u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
* resets to vss while clk is low; 1u clears 50 fF in << 500 ps
XNrx x ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNry y ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNrxt xt ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNryt yt ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- stage 2: oa pulled up by x and yt, ob by y and xt; oa falls first when (x-y) > (xt-yt)
* pull-ups 8u/0.13u: strong, so the outputs stay high until x/y near vdd - |Vtp| (late
* decision, high stage-1 gain); they also reset oa/ob to vdd while x/y are low
XP6a oa x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP6c oa yt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP6b ob y vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP6d ob xt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* latch tail on ck2
XNt2 l ck2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled nmos 4u/0.6u = 2.4 um2 (2.5 mV sigma): largest area that still resolves
* within the 500 ps evaluation at ss_cold
XN5a oa ob l vss sg13_lv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN5b ob oa l vss sg13_lv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* cross-coupled pmos keepers: hold the winning output high once x/y have turned the pull-ups off
XP5a oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5b ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- output: inverters give oa/ob a load that does not depend on the latch state (no
* hysteresis); NOR SR latch: sa high sets q, sb high resets it, both low hold
XPia sa oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNia sa oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPib sb ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNib sb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* q = NOR(sb, qb); series pmos 2u against nmos 0.5u for a balanced NOR2
XPq1 q1 sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPq2 q qb q1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNq1 q sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNq2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* qb = NOR(sa, q)
XPb1 b1 sa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb2 qb q b1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb1 qb sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNb2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends slicer
