* dac8: 8-bit R-2R DAC for the oscillator's vtune, ratiometric to vdd.
*
* vout = vdd/3 * code/256 (code = d7..d0, d7 the MSB): 0 V at code 0 to
* 0.332 vdd at code 255; higher vtune tunes the oscillator higher.
*
* d7..d0   code bits, 0/vdd levels
* vout     unbuffered ladder output, drives osc_core's vtune (capacitive,
*          60..155 fF) through the top's wire
* vdd vss  supply, ground
*
* Topology: each bit drives its 2R leg through two CMOS inverters, so each
* leg sits at vdd or at vss; the ladder gives a Thevenin vdd*code/256 behind
* R at its MSB node, and a shunt R/2 to vss scales that to vdd/3 with R/3 of
* output resistance. 32 MOS: the DAC sits in every transient of the whole top
* (design review R8), where a two-level string with its decoding cost 118 MOS
* and doubled the time of every bench. Every switch is an inverter device
* with its source on a rail and its gate driven rail to rail, so it has full
* overdrive at every corner (R7). Monotonic: the MSB carry needs the legs to
* match within 1/256; rppd units of 43 um^2 match to about 0.17% (sigma).
.subckt dac8 d7 d6 d5 d4 d3 d2 d1 d0 vout vdd vss

* ---- unit resistor R = 45 kohm: rppd 0.5u x 86.5u (173 squares of 260 ohm).
* 2R legs are two units in series; R/2 is two units in parallel. Narrow units
* keep the ladder's own capacitance (~4 fF a unit) small, so the legs' steps
* reach the output together and a major carry glitches little; 43 um^2 a unit
* matches to ~0.17% (sigma). Supply current up to ~50 uA at ff_cold; R/3 =
* 15 kohm into ~155 fF settles 255 -> 0 to 1/2 LSB in ~15 ns.
* legs, LSB (0) to MSB (7): driver lk -> 2R -> ladder node ak
xrl0a l0 m0 vss rppd w=0.5u l=86.5u
xrl0b m0 a0 vss rppd w=0.5u l=86.5u
xrl1a l1 m1 vss rppd w=0.5u l=86.5u
xrl1b m1 a1 vss rppd w=0.5u l=86.5u
xrl2a l2 m2 vss rppd w=0.5u l=86.5u
xrl2b m2 a2 vss rppd w=0.5u l=86.5u
xrl3a l3 m3 vss rppd w=0.5u l=86.5u
xrl3b m3 a3 vss rppd w=0.5u l=86.5u
xrl4a l4 m4 vss rppd w=0.5u l=86.5u
xrl4b m4 a4 vss rppd w=0.5u l=86.5u
xrl5a l5 m5 vss rppd w=0.5u l=86.5u
xrl5b m5 a5 vss rppd w=0.5u l=86.5u
xrl6a l6 m6 vss rppd w=0.5u l=86.5u
xrl6b m6 a6 vss rppd w=0.5u l=86.5u
xrl7a l7 m7 vss rppd w=0.5u l=86.5u
xrl7b m7 vout vss rppd w=0.5u l=86.5u
* series R between ladder nodes
xrs0 a0 a1 vss rppd w=0.5u l=86.5u
xrs1 a1 a2 vss rppd w=0.5u l=86.5u
xrs2 a2 a3 vss rppd w=0.5u l=86.5u
xrs3 a3 a4 vss rppd w=0.5u l=86.5u
xrs4 a4 a5 vss rppd w=0.5u l=86.5u
xrs5 a5 a6 vss rppd w=0.5u l=86.5u
xrs6 a6 vout vss rppd w=0.5u l=86.5u
* termination 2R at the LSB end
xrta a0 mt vss rppd w=0.5u l=86.5u
xrtb mt vss vss rppd w=0.5u l=86.5u
* output shunt R/2: scales the ladder's vdd*code/256 to vdd/3*code/256
xrha vout vss vss rppd w=0.5u l=86.5u
xrhb vout vss vss rppd w=0.5u l=86.5u

* ---- leg drivers: bit -> nk (small inverter) -> lk (leg inverter).
* Leg inverter: pmos 10u, nmos 4u, L 0.13u: ~100 ohm each against a 90 kohm
* leg, and within ~50 ohm of each other, so the legs match to <0.1%.
* First inverter: minimum drive for the leg inverter's ~20 fF of gate.
xp0a n0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn0a n0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp0b l0 n0 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn0b l0 n0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp1a n1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn1a n1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1b l1 n1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn1b l1 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2a n2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2a n2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2b l2 n2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn2b l2 n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3a n3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3a n3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3b l3 n3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn3b l3 n3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp4a n4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4a n4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4b l4 n4 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn4b l4 n4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp5a n5 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn5a n5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp5b l5 n5 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn5b l5 n5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp6a n6 d6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn6a n6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp6b l6 n6 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn6b l6 n6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp7a n7 d7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn7a n7 d7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp7b l7 n7 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xn7b l7 n7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends dac8
