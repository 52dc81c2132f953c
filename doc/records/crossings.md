# Crossing corners

## 1 What was run

`make crossings` runs each block's shortest bench once at four corners, on
the schematics, through the record configuration `benches/records.toml`.
That configuration includes the project's own, so the locked limits, the
benches and the own rows come with it, and it adds the three corners that
the sign-off lacks. The two commands are:

    signoff sim benches/records.toml dcop stab dac lock --corner ss_cold,ss_cold_bcs,ff_hot,ff_hot_wcs --samples 0 -j 2 --out build/signoff/crossings
    signoff sim benches/records.toml slicer_offset --corner ss_cold,ss_cold_bcs,ff_hot,ff_hot_wcs --samples 10 -j 2 --out build/signoff/crossings.slicer

The corners are the MOS corners "ss and cold" and "ff and hot at 1.08 V",
each with the passives and HBTs of its own side and of the other side. The
table below lists them. ss_cold is the sign-off's own corner, run again
here as the reference on the same commit.

| corner | MOS | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -20 C | wcs |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs |
| ff_hot | ff | 1.08 V | 85 C | bcs |
| ff_hot_wcs | ff | 1.08 V | 85 C | wcs |

Each block is exercised by the benches below.

| bench | blocks | what it gives |
|---|---|---|
| dcop | bias, inj_gm, osc_core, mixer, bbamp | Vbc of the four signal-path npn13G2, Vds - Vdsat of 44 MOS |
| stab | bbamp, osc_core, tank_ind, slicer coupling | loop margins and bandwidth, slicer coupling time constant, oscillator loop gain at codes 0, 128, 255 |
| dac | dac8 | settling, output resistance, current, monotonicity without mismatch |
| slicer_offset | slicer | input-referred offset in fixed-seed samples 1 to 10 |
| lock | inj_gm, osc_core, tank_ind, mixer, bbamp | f0, lock time and gain at -50 dBm, mid code, 25 and 40 MHz off |

`--samples 0` leaves out the DAC's monotonicity row with its ten samples,
so the dac bench runs once without mismatch and its `nonmono` figure is
printed but not judged. The slicer's sigma over 10 samples is uncertain by
about 25%.

`make crossings` took 32.3 CPU-minutes (user and system time of the make),
16.3 minutes of wall time with two ngspice at a time. The table gives the
CPU-minutes of each bench from its run folders (`benches/cpu_minutes.py`).

| bench | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs | total |
|---|---|---|---|---|---|
| lock | 6.3 | 7.1 | 5.9 | 5.6 | 24.9 |
| dac | 0.5 | 0.5 | 0.4 | 0.5 | 1.9 |
| stab | 0.0 | 0.0 | 0.0 | 0.1 | 0.2 |
| dcop | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| slicer_offset | 1.3 | 1.4 | 1.4 | 1.3 | 5.4 |

## 2 Results

Sections 2 to 5 were run on the schematics, before the band was re-centred
for the drawn core (design notes, 50). Section 6 gives the same runs on
commit 18b5679, with osc_core and the mixer extracted.

Each table gives a bench's figures at the four corners against their
limits. A row with a minimum shows the least value of the run, a row with a
maximum the greatest. Misses are in bold.

The first table gives the operating point (dcop).

| row | limit | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| hbt_vbc (mV) | >= 0 | 398.7 | 394.6 | 396.0 | 407.8 |
| mos_sat (mV) | >= 0 | 19.3 | 48.5 | 52.9 | 30.6 |

The next gives the loops, the slicer's coupling and the oscillator's
start-up (stab).

| row | limit | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| stability_dm (degrees) | >= 45 | 99.2 | 101.2 | 118.3 | 114.3 |
| stability_cm (degrees) | >= 45 | 109.3 | 112.1 | 119.0 | 114.7 |
| bbamp_bw (MHz) | >= 300 | 359.2 | 369.0 | 371.3 | 359.4 |
| slicer_tau (us) | >= 100 | 178.3 | 102.9 | 207.1 | 311.0 |
| osc_loop_gain, code 0 | >= 2 | **1.87** | 2.89 | 2.49 | **1.62** |
| osc_loop_gain, code 128 | >= 2 | 2.10 | 3.36 | 2.80 | **1.76** |
| osc_loop_gain, code 255 | >= 2 | 2.40 | 3.98 | 3.23 | **1.95** |
| tank resonance, code 0 to 255 (GHz) | | 55.0 to 63.6 | 57.9 to 68.2 | 57.1 to 66.0 | 54.1 to 61.4 |

The DAC alone (dac) gives the table below.

| row | limit | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| dac_lsb (ns) | <= 8 | 6.93 | 5.76 | 5.79 | 6.96 |
| dac_3lsb (ns) | <= 8 | 7.26 | 6.28 | 6.02 | 7.21 |
| dac_fs (ns) | <= 30 | 0.63 | 0.64 | 0.59 | 0.60 |
| dac_rout (kohm) | <= 8 | 7.68 | 6.40 | 6.28 | 7.59 |
| dac_current (uA) | <= 50 | 33.1 | 40.2 | 40.0 | 33.0 |
| nonmono, no mismatch (codes) | (not judged) | 0 | 0 | 0 | 0 |

The slicer's offset over samples 1 to 10 (slicer_offset) is given below.

| row | limit | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| slicer_sigma (mV) | <= 1.6 | 1.25 | 1.35 | **1.71** | **1.602** |
| mean (mV) | | -0.02 | -0.27 | -0.08 | -0.28 |
| least (mV) | | -1.77 | -2.11 | -2.11 | -2.27 |
| greatest (mV) | | +1.86 | +1.70 | +2.48 | +2.08 |
| supply current at 1 GHz (uA) | | 151 to 158 | 166 to 173 | 211 to 220 | 193 to 204 |

Every sample gave a figure. No transient stopped and every bracket held.
In 7 of the 40 searches some steps left q and qb short of full swing at the
read time (sample 5 at ss_cold, samples 1, 2, 4 and 5 at ss_cold_bcs,
samples 3 and 7 at ff_hot_wcs). Those steps lay within 0.11 mV of the
sample's trip point, except one step of sample 5 at ss_cold and one of
sample 2 at ss_cold_bcs, 0.73 and 0.67 mV below it, where the latch at ss
and -20 C had not finished at the read time. The search took the larger of
q and qb at each, as in the 200-sample record (doc/records/mismatch.md).

The last table gives lock at mid code and -50 dBm (lock). lock25 and
lock40 are the longer of the two sides, gain the lower of the two 25 MHz
bursts.

| row | limit | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| f0 at code 128 (GHz) | | 60.59 | 64.26 | 61.98 | 58.29 |
| lock25 (ns) | <= 20 | 4.44 | 3.31 | 3.28 | 3.80 |
| lock40 (ns) | <= 40 | 5.06 | 3.53 | 3.81 | 4.55 |
| gain (dB) | >= 18 | 20.57 | 19.97 | 19.99 | 19.61 |
| gain at 40 MHz off, lower side (dB) | | 19.11 | 18.56 | 18.82 | 18.13 |

A lock time of 0 ns (ss_cold at -40 MHz, ff_hot and ff_hot_wcs at -25 and
-40 MHz) is the bench's measure finding the tank's phase within 10 degrees
of its final value from the burst's start on. The bench does not print the
phase at the start, so these zeros were not checked further here.

## 3 Misses

Each miss of `make crossings` is listed with its likely cause. The misses
of the tune run follow in section 4.

- **osc_loop_gain at ff_hot_wcs**: 1.62, 1.76 and 1.95 at codes 0, 128 and
  255 against 2. The wcs npn13G2 and passives at 85 C are the likely cause,
  as at the sign-off's ss_hot (1.60 in CI), since the same MOS corner with
  bcs gives 2.49 to 3.23.
- **osc_loop_gain at ss_cold, code 0**: 1.87 against 2. This is the CI run's
  figure, already open in signoff/pending (design review R11).
- **slicer_sigma at ff_hot and ff_hot_wcs**: 1.71 and 1.602 mV against 1.6
  over 10 samples. The same seeds change order against tt (sample 9 moves
  from +0.36 mV to -2.11 mV), so at fast, hot MOS and 1.08 V devices other
  than the preamplifier pairs, most likely the latch's small cross-coupled
  pairs, carry more of the offset. The same ten seeds give 1.57 mV at tt,
  where 200 samples give 1.40 mV.

Two figures are met with little margin. slicer_tau at ss_cold_bcs is
102.9 us against 100 us. The gain at 40 MHz below f0 falls to 18.13 dB at
ff_hot_wcs, where no row applies.

## 4 Frequency coverage at the crossings

The lock bench's f0 at mid code moved by 3.7 GHz between the two passive
sides of each MOS corner, so the tune bench was run once more at the two
outer corners, outside `make crossings`:

    signoff sim benches/records.toml tune --corner ss_cold_bcs,ff_hot_wcs --samples 0 -j 2 --out build/signoff/crossings.tune

It took 11.0 CPU-minutes (5.4 at ss_cold_bcs, 5.6 at ff_hot_wcs), 5.6
minutes of wall time. The table gives its figures against the limits.

| row | limit | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|
| f_code0 (GHz) | <= 59 | **60.56** | **none** (55.36 counted) |
| f_code255 (GHz) | >= 63 | 68.33 | **none** (62.42 counted) |
| span16 (MHz) | <= 800 | 550.7 | **none** |
| cover57, stretch (GHz) | <= 57 | **60.56** | **none** |
| cover64, stretch (GHz) | >= 64 | 68.33 | **none** |
| lo_offset_sweep (mV) | <= 3 | **15.6** | **none** (1.78 printed) |

At ff_hot_wcs the run is void. The whole top's operating point did not
converge at codes 60, 110, 147 and 154 of the 256 (gmin and source stepping
failed, "trouble with xg.xrx.xgm.xq1", the injector's npn13G2), so signoff
takes no figure from it. The nine transient codes of the same run did
complete, and their prewarped counts are given in brackets, 55.36 GHz at
code 0 and 62.42 GHz at code 255.

Each miss of the tune run is listed with its likely cause.

- **f_code0 and cover57 at ss_cold_bcs**: 60.56 GHz against 59. The bcs
  MIM capacitors and HBTs raise the band by 3.7 GHz against wcs at the same
  MOS corner, and ss MOS at -20 C raises it by a further 2.3 GHz against ff
  at 85 C (f0 at mid code, lock bench). The sign-off pairs ss with wcs, so
  that the two shifts cancel, and this crossing adds them.
- **f_code0, f_code255, span16, cover57, cover64 and lo_offset_sweep at
  ff_hot_wcs**: no figure. The likely cause is the operating-point failure
  on the injector's npn13G2 that CI met at ss_hot (design notes, 35). The
  count of 62.42 GHz at code 255 lies under the 63 GHz of f_code255, since
  the wcs passives and HBTs with ff MOS at 85 C lower the band by the same
  two shifts.
- **lo_offset_sweep at ss_cold_bcs**: 15.6 mV against 3. The row is open in
  signoff/pending at the sign-off corners (11.3 to 20.7 mV in CI).

## 5 Tune after its DC sweep

The tune bench now takes the DAC's outputs from one DC sweep of the code
(design notes, 37). `signoff sim benches/records.toml tune --corner
ss_cold_bcs,ff_hot_wcs --samples 0 -j 2` on commit 04d76a7 (8.0
CPU-minutes) gives a figure at both corners.

| corner | f_code0 (≤ 59 GHz) | f_code255 (≥ 63 GHz) | span16 (≤ 800 MHz) | lo_offset_sweep (≤ 3 mV) |
|---|---|---|---|---|
| ss_cold_bcs | 60.56, missed | 68.33 | 551 | 15.7, missed |
| ff_hot_wcs | 55.36 | 62.39, missed | 525 | 1.8 |

The misses are those that the section above expected: the crossings add
the two shifts of the band that the sign-off corners cancel.

## 6 Not run

The chain, flat, range and slicer benches (the slicer's decisions with a
burst) were not run at the crossing corners, nor was tune at ss_cold and
ff_hot. The DAC's monotonicity was not run with mismatch. Every figure here
is on the schematics. The rows that name the extracted core hold on the
schematic until the core is drawn.

## 7 The re-centred band with the drawn core (commit 18b5679)

`make crossings` and the tune run of section 4 were run again on commit
18b5679, whose configuration simulates osc_core and the mixer extracted
(their fingers merged, `make netlists`) and every other block as its
schematic. `make crossings` took 20.4 CPU-minutes (user and system time of
the make) and 622 s of wall time; the tune run 7.3 CPU-minutes (4.0 at
ss_cold_bcs, 3.3 at ff_hot_wcs) and 242 s. The table gives each bench's
CPU-minutes from its run folders.

| bench | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs | total |
|---|---|---|---|---|---|
| lock | 3.0 | 3.9 | 3.5 | 3.0 | 13.5 |
| dac | 0.5 | 0.5 | 0.4 | 0.4 | 1.8 |
| stab, dcop | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |
| slicer_offset | 1.3 | 1.2 | 1.2 | 1.2 | 4.9 |
| tune | | 4.0 | | 3.3 | 7.3 |

The table below gives the figures against their limits. Misses are in
bold; the DAC's rows are those of section 2's third table within 0.01.

| row | limit | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|
| hbt_vbc (mV) | >= 0 | 399.9 | 395.8 | 397.5 | 409.3 |
| mos_sat (mV) | >= 0 | 19.3 | 48.5 | 52.9 | 30.6 |
| stability_dm (degrees) | >= 45 | 98.3 | 100.4 | 117.8 | 113.6 |
| stability_cm (degrees) | >= 45 | 109.3 | 112.0 | 118.9 | 114.6 |
| bbamp_bw (MHz) | >= 300 | 336.9 | 348.7 | 349.4 | 336.5 |
| slicer_tau (us) | >= 100 | 178.2 | 102.8 | 207.0 | 310.9 |
| osc_loop_gain, code 0 | >= 2 | **1.39** | 2.13 | **1.85** | **1.20** |
| osc_loop_gain, code 128 | >= 2 | **1.53** | 2.43 | 2.04 | **1.28** |
| osc_loop_gain, code 255 | >= 2 | **1.71** | 2.77 | 2.31 | **1.41** |
| tank resonance, code 0 to 255 (GHz) | | 55.4 to 63.7 | 57.8 to 66.6 | 57.2 to 65.3 | 54.7 to 61.9 |
| slicer_sigma, 10 samples (mV) | <= 1.6 | 1.50 | 1.54 | **2.23** | **2.18** |
| f0 at code 128 (GHz) | | 59.88 | 63.60 | 61.67 | 58.04 |
| lock25 (ns) | <= 20 | 2.47 | 3.20 | 3.24 | 2.12 |
| lock40 (ns) | <= 40 | 2.90 | 3.46 | 3.70 | 2.67 |
| gain (dB) | >= 18 | 19.71 | 20.01 | 19.35 | 18.03 |
| f_code0 (GHz) | <= 59 | | **59.96** | | 55.28 |
| f_code255 (GHz) | >= 63 | | 67.25 | | **62.28** |
| span16 (MHz) | <= 800 | | 529.4 | | 562.2 |
| lo_offset_sweep (mV) | <= 3 | | 2.47 | | 1.00 |

Each miss is listed with its likely cause.

- **osc_loop_gain** at ss_cold, ff_hot and ff_hot_wcs: the re-centred
  tank's lower impedance (design notes, 50 and 53) on top of the wcs
  npn13G2 and passives at 85 C; at ff_hot_wcs it falls to 1.20, as at the
  sign-off's ss_hot (1.19, CI run). Open in signoff/pending.
- **slicer_sigma** at ff_hot and ff_hot_wcs: 2.23 and 2.18 mV over 10
  samples, against 1.71 and 1.602 in section 2, which ran before the
  preamplifier's 1 um loads (design notes, 48); the slicer alone carries
  no drawn block. The same cause as section 3 is likely, with the smaller
  loads giving the latch's pairs a larger share.
- **f_code0 at ss_cold_bcs and f_code255 at ff_hot_wcs**: 59.96 GHz
  against 59 and 62.28 against 63. As in section 4, these crossings add
  the passives' and the MOS corners' shifts that the sign-off corners
  cancel, and the re-centred band keeps only 0.2 to 0.3 GHz of margin at
  the sign-off corners (CI run).

The tune run gave a figure at both corners this time; lo_offset_sweep is
met at both (2.47 and 1.00 mV), where section 4 found 15.6 mV.

## 8 Tune at the crossings of supply and temperature (tank 66.55 pH)

Tune was run at each crossing of 1.08 and 1.32 V with -20 and 85 C for
typical, slow and fast transistors, each with the passives and HBTs of its
sign-off corner (typical; wcs; bcs), and at the two outer crossings of
section 7, on the source with the tank at 66.55 pH a half (design notes,
62 and 63). osc_core and the mixer are extracted, the other blocks
schematic. The commands were the ones below.

    signoff sim signoff/ganilo.toml tune --corner ss_hot,ff_cold
    signoff sim signoff/ganilo.toml tune --corner ff_cold --at temp=85 --at vdd=1.08,1.32
    signoff sim signoff/ganilo.toml tune --corner tt,ss_hot --at temp=-20,85 --at vdd=1.08,1.32
    signoff sim benches/records.toml tune --corner ss_cold_bcs,ff_hot_wcs

The runs took 4 to 7 CPU-minutes each, read as each run's wall time with
up to ten runs at a time on 8 cores. The table gives the figures; misses
are in bold.

| transistors | temp (C) | vdd (V) | f_code0 (GHz) | f_code255 (GHz) | span16 (MHz) | lo_offset_sweep (mV) |
|---|---|---|---|---|---|---|
| tt | -20 | 1.08 | 57.65 | 65.19 | 569.0 | 2.47 |
| tt | -20 | 1.32 | 57.60 | 65.32 | 594.2 | 1.45 |
| tt | 85 | 1.08 | 57.30 | 64.18 | 524.2 | 1.03 |
| tt | 85 | 1.32 | 57.11 | 64.54 | 582.5 | 2.68 |
| ss | -20 | 1.08 | 56.33 | 64.19 | 636.6 | 1.20 |
| ss | -20 | 1.32 | 56.54 | 64.60 | 648.1 | **3.05** |
| ss | 85 | 1.08 | 55.96 | 63.09 | 570.6 | 0.42 |
| ss | 85 | 1.32 | 56.03 | 63.68 | 625.0 | **4.16** |
| ff | -20 | 1.08 | 58.91 | 66.03 | 512.5 | 2.68 |
| ff | -20 | 1.32 | 58.56 | 66.13 | 565.9 | 0.45 |
| ff | 85 | 1.08 | 58.47 | 65.16 | 489.0 | 1.43 |
| ff | 85 | 1.32 | 58.14 | 65.47 | 556.3 | 1.49 |
| ss_cold_bcs | -20 | 1.08 | **59.85** | 67.12 | 527.8 | 2.46 |
| ff_hot_wcs | 85 | 1.08 | 55.18 | **62.17** | 560.6 | 1.01 |

Code 0 is highest at ff, -20 C and 1.08 V (58.91 GHz), the sign-off's row
f_code0_lv, and at or below 59 GHz at every crossing of supply and
temperature. The misses are listed with their state.

- **lo_offset_sweep at ss with 1.32 V**: 3.05 and 4.16 mV against 3. The
  source before the tank's change gives 4.19 mV at ss, 85 C, 1.32 V
  (design notes, 64); the cause is not traced (signoff/pending,
  crossings_record).
- **f_code0 at ss_cold_bcs and f_code255 at ff_hot_wcs**: 59.85 and 62.17
  GHz, against 59.96 and 62.28 in section 7; these crossings of the
  passives are open as before (signoff/pending, crossings_record).
