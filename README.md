# ganilo

ganilo is a 57–64 GHz on-off-keying self-demodulator, hard IP on IHP SG13G2:
the received carrier injection-locks an npn13G2 LC oscillator, whose
constant-amplitude output drives a passive mixer against that same carrier, so
the baseband follows the RF envelope with no PLL; an 8-bit resistor-string
DAC sweeps the tank across the band until a StrongARM slicer sees the
all-ones preamble.

```
 100 ohm diff source (bench, DC-blocked)
  rfp/rfn ──┬──────────────────────────────┐ pins at CM ≈ 0.25 V (held by the mixer)
        MIM │                              │ RF port
        ┌───▼────┐  i_inj   ┌────────┐ LO ┌▼──────┐ if  ┌───────┐ bb  ┌──┬─────┐ q,qb
        │ inj_gm ├─────────►│osc_core├───►│ mixer ├────►│ bbamp ├─||─►│  slicer├──► data / lock
        └────────┘  tp/tn   └─▲────▲─┘    └───────┘gates└───────┘ AC  └─▲──▲───┘
                    tank_ind ─┘    │ vtune                     clk 1 GHz ─┘  └─ thp/thn (bench)
                              ┌────┴───┐  d7..d0
                              │  dac8  │◄──────── code (bench now; sweep logic later)
                              └────────┘
   iref 100 uA (bench, fed from vdd) ─► bias ─► ib_gm ib_osc ib_mix ib_amp
```

## 1 State of the build

Every block is hand-written SPICE on the kit, run at four corners by the
project's sign-off. The DAC is a resistor string and the slicer a
StrongARM, no bench element touches the IP's nodes, and the mixer and the
oscillator core are drawn, clean in DRC and matching in LVS; every bench of
`signoff/ganilo.toml` simulates both drawn blocks as extracted. The locking
range, the oscillator's start-up margin, the slicer row at ss_hot with the
drawn core, the mixer configuration's gain at tt and ff_cold and the
sign-off's CPU budget on this machine are still open; the sweep logic, the
model and the datasheet come later. `signoff/pending` lists each with its
reason, and `doc/design_review.rst` maps every review fault to its test.

## 2 Use

ganilo needs `signoff`, the project's sign-off tool (installed on the
machine, `signoff help`), ngspice 45, KLayout and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason. The make targets are listed below.

| target | what it does |
|---|---|
| `make test` | the whole sign-off as CI runs it: the layouts and their netlists, then `signoff run` on every configuration in `signoff/` |
| `make demo` | the chain bench at tt: prints the bits sent and decided |
| `make sim BENCH=lock CORNER=ss_hot` | one bench at one corner while designing |
| `make layout` | draws `build/gds/` from `layout/*.py` |
| `make netlists` | signoff's extraction of each drawn block, its parallel fingers merged (`build/extracted/*.merged.spice`, which `ganilo.toml` simulates) |
| `make timestep BENCH=...` | convergence of a bench in tmax and reltol at tt |
| `make startup CORNER=...` | frequency settling after start-up |
| `make mismatch` | slicer offset over 200 samples at tt |
| `make crossings` | each block's shortest bench at the crossing corners |

CI (`.ci/run`) installs what is missing, runs `make test`, prints the CPU
time, each bench's CPU-minutes and `signoff/pending`.

## 3 Results

The table gives every row at every corner from the last whole run, `.ci/run`
on a clean clone of commit 68b78c8 (2026-12-23, empty HOME; `signoff run` on
every configuration, four corners, the slicer row with 10 mismatch samples
at each). Every bench of `ganilo.toml` simulates osc_core and the mixer
extracted (their fingers merged, section 7), the other blocks as
schematics. For a row with a minimum the least value at each corner is
given, with a maximum the greatest. "pending" means that the row stands in
`signoff/pending` with its reason. The run ended SIGNOFF OPEN for ganilo and
the mixer and SIGNOFF PASS for osc_core, and `.ci/run` exited 0. The row
f_code0_lv runs tune once more at ff_cold with vdd at 1.08 V.

Lock times are for a carrier that arrives in antiphase with the tank.
Other arrival phases lock later, and phases near the unstable one take
longest. The function rows count the wrong bits of the chain bench: a
26 ns preamble of ones, then 16 bits of 4 ns with at most two zeros in a
row, at -50 dBm, mid code and 25 MHz above f0. After a longer run of
zeros a '1' must lock again, which can take longer than a bit.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|---|
| f_code0 | ≤ 59 | GHz | 57.55 | 56.33 | 55.96 | 58.56 | met, extracted |
| f_code0_lv | ≤ 59 | GHz | — | — | — | 58.91 | met at 1.08 V, extracted |
| f_code255 | ≥ 63 | GHz | 64.94 | 64.19 | 63.09 | 66.13 | met, extracted |
| span16 | ≤ 800 | MHz | 561 | 637 | 571 | 566 | met, extracted |
| lock25 | ≤ 20 | ns | 4.16 | 2.50 | 2.00 | 3.42 | met, extracted |
| lock40 | ≤ 40 | ns | 4.65 | 2.91 | 2.48 | 4.20 | met, extracted |
| gain | ≥ 18 | dB | 19.45 | 19.72 | 18.41 | 19.18 | met, extracted |
| flat50 | ±1 | dB | −0.18 | −0.23 | −0.31 | −0.08 | met |
| flat30 | ±1 | dB | −0.01 | 0.44 | 0.25 | 0.14 | met |
| slicer | ≤ 0 | decisions | 0 | 0 | 1 | 0 | pending (1 of 10 samples at ss_hot) |
| power | ≤ 16 | mW | 10.41 | — | — | — | met |
| function | ≤ 0 | bits | 0 | 0 | 0 | 0 | met |
| function_tt | ≤ 0 | bits | 0 | — | — | — | met |
| lock_flag | ≥ 1 | flag | 1 | 1 | 1 | 1 | met |
| stability_dm | ≥ 45 | degrees | 103 | 98 | 110 | 100 | met |
| stability_cm | ≥ 45 | degrees | 110 | 109 | 116 | 107 | met |
| acquisition, model_gain, logic_bench, logic_reset, flow_drc, setup/hold | | | | | | | pending: no bench yet |
| cover57 (stretch) | ≤ 57 | GHz | 57.55 | 56.33 | 55.96 | 58.56 | missed |
| cover64 (stretch) | ≥ 64 | GHz | 64.94 | 64.19 | 63.09 | 66.13 | missed at ss_hot |
| rate1g (stretch) | ≤ 0 | bits | 15 | 16 | 16 | 15 | missed |
| lock_range | ≥ 110 | MHz | 50 | 50 | 50 | 50 | pending (110 not held; 50 is the lower bound) |
| osc_loop_gain | ≥ 2 | | 1.70 | 1.39 | 1.19 | 2.38 | pending |
| bbamp_bw | ≥ 300 | MHz | 344 | 337 | 325 | 369 | met |
| slicer_tau | ≥ 100 | µs | 248 | 178 | 313 | 198 | met |
| slicer_sigma | ≤ 1.6 | mV | 1.60 | 1.41 | — | — | met, 30 samples (1.5999 at tt) |
| lo_offset_sweep | ≤ 3 | mV | 0.60 | 1.20 | 0.42 | 0.45 | met |
| hbt_vbc | ≥ 0 | mV | 399 | 400 | 408 | 395 | met |
| mos_sat | ≥ 0 | mV | 102 | 19.3 | 40.9 | 123 | met |
| dac_lsb | ≤ 8 | ns | 6.20 | 6.93 | 7.09 | 5.45 | met |
| dac_3lsb | ≤ 8 | ns | 6.42 | 7.26 | 7.20 | 5.92 | met |
| dac_fs | ≤ 30 | ns | 0.51 | 0.63 | 0.72 | 0.40 | met |
| dac_rout | ≤ 8 | kΩ | 6.85 | 7.68 | 7.74 | 6.09 | met |
| dac_mono | ≤ 0 | codes | 0 | — | — | — | met, 10 samples at tt |
| dac_current | ≤ 50 | µA | 40.2 | 33.1 | 32.5 | 49.6 | met |

The drawn blocks' own configurations gave the figures below in the same run,
each with its block as signoff extracts it and its neighbours as schematics.

| configuration | row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|---|
| mixer | gain (conv) | ≥ 18 dB | 17.997 | 19.80 | 18.37 | 17.43 | pending: mid code puts the schematic core above the band; DRC 0, LVS match |
| osc_core | f_code255 (osc) | ≥ 63 GHz | 65.92 | 65.15 | 64.06 | 67.09 | met; DRC 0, LVS match |

## 4 Benches and CPU time

Every 60 GHz transient runs at tmax 0.5 ps (doc/records/timestep.md), and
every ngspice run has one thread. The table gives each bench's CPU-minutes
at each corner in the same run, read as the wall time of each run
(`benches/cpu_minutes.py`) with at most eight runs at a time on 8 cores;
their sum, 275.9, agrees with the 276.5 CPU-minutes that `times` gave for
the whole `make test`. The record doc/records/cpu.md compares the shortened
benches with the ones before.

| bench | level | runs of the deck | tt | ss_cold | ss_hot | ff_cold | total |
|---|---|---|---|---|---|---|---|
| tune | DAC and front end | a DC sweep of 256 codes, 9 codes of 5 ns (ff_cold twice: 1.32 and 1.08 V) | 5.7 | 4.9 | 4.5 | 6.6 + 6.8 | 28.5 |
| lock | front end | f0 11 ns, bursts of 14 ns, longer only when undecided | 4.8 | 4.3 | 4.1 | 8.5 | 21.8 |
| range | front end | f0 inside the first burst, bursts of 30 ns a side while 110 MHz fails | 4.1 | 4.5 | 3.9 | 5.2 | 17.7 |
| flat | front end | f0 11 ns, 1 burst of 32 ns at three levels | 2.3 | 2.2 | 2.0 | 2.8 | 9.3 |
| slicer | receiver | 10 samples of f0 7 ns and a burst of 22 ns | 21.9 | 20.0 | 20.6 | 26.1 | 88.7 |
| chain | top | f0 8 ns, a burst of 99 ns | 12.0 | 11.5 | 10.8 | 15.3 | 49.7 |
| data | receiver | f0 8 ns, a burst of 91 ns | 6.3 | 6.0 | 5.9 | 8.1 | 26.3 |
| slicer_offset | slicer | 30 samples | 5.1 | 4.9 | | | 10.0 |
| dac | DAC | 1 transient, 256 operating points (10 samples at tt) | 6.2 | 0.6 | 0.6 | 0.6 | 8.0 |
| stab, dcop | receiver | AC and operating point | 0.0 | 0.0 | 0.1 | 0.1 | 0.2 |
| stab (fault) | receiver | the planted fault's copy | 0.0 | 0.0 | 0.1 | 0.1 | 0.2 |
| conv (mixer) | front end, mixer extracted | f0, 2 bursts | 3.4 | 3.0 | 3.0 | 4.3 | 13.6 |
| osc (osc_core) | front end, core extracted | 1 transient of 5 ns | 0.5 | 0.4 | 0.4 | 0.6 | 2.0 |

`make test` took 2342 s of wall time on 8 cores and 276.5 CPU-minutes
(bash `times`), against 1800 s and 200 CPU-minutes (design review R13):
the budget is missed on this machine (an 8-core Xeon at 2.60 GHz) and
stands in `signoff/pending`. The same benches took 1443 s and 168.6
CPU-minutes in the CI run of be89a4c on the machine of that session; here
one osc run at tt alone on an idle machine takes 0.5 CPU-minutes against
0.3 in that run (`signoff sim signoff/osc_core.toml osc --corner tt`), and
the one more tune run that f_code0_lv adds takes 6.8. The run of 556dbde, before the single thread, the merged fingers and the
shorter benches, took 1819 s and 220 CPU-minutes with the schematics. The
slicer's 40 samples are the largest part.

The two planted faults are listed below. The sign-off applies each patch
to a copy of the project and requires the named check to fail there.

| fault | patch | slip | caught by |
|---|---|---|---|
| slicer pseudo-resistors | `tests/faults/slicer_pseudo_length.patch` | the slicer's two pseudo-resistors 4 µm long in place of 40 µm | `spec:slicer_tau` (stab bench) |
| mixer row gap | `tests/faults/mixer_row_gap.patch` | the mixer's switch rows drawn 0.3 µm closer | `drc` (mixer configuration) |

## 5 Interface


The pins of the top, `ganilo`, are listed below.

| pin | direction | level |
|---|---|---|
| rfp, rfn | in | RF, 100 ohm differential source through DC blocks; DC ≈ 0.25 V set inside (the mixer, through ≥ 20 kΩ) |
| d7..d0 | in | DAC code, 0/vdd; vtune = vdd/3 · code/256, f rises with code |
| clk | in | slicer clock, 1 GHz, 0/vdd |
| thp, thn | in | slicer threshold, DC at 0.3·vdd ± vthr/2 (vthr = 12 mV) |
| q, qb | out | decision, full swing, held for the period |
| iref | in | 100 µA from the bench, fed from vdd |
| vdd, vss | supply | 1.08–1.32 V, ground |

## 6 Layout of the repository

The folders are listed below.

    spice/        one block a file; slicer.spice joins slicer_front.spice
                  and slicer_latch.spice; ganilo.spice wires ganilo_fe,
                  ganilo_rx and the top
    benches/      ngspice decks, stimulus.inc, post scripts, records.toml
    layout/       klayout.db scripts of the drawn blocks (mixer.py,
                  osc_core.py)
    signoff/      ganilo.toml, mixer.toml, osc_core.toml, the locked
                  limits, pending
    tests/faults/ planted faults, each a patch that the sign-off applies
                  to a copy
    doc/          design_review.rst, design-notes.md, records/, layout
                  pictures and layout_png.py, which draws them
    Makefile      the targets of section 2
    .ci/run       CI

## 7 What differs from the architecture

- **bias** has no `ib_slc`: the slicer's preamplifiers and latch take no
  bias current from it.
- **Benches that hold one code** carry the receiver without the DAC, with
  vtune driven by the DAC's ideal level behind its output resistance at mid
  code (4.3 kΩ, `dac` bench, `rout_mid_kohm` at tt). Those that judge no
  decision (lock, range, flat, conv, osc) carry `ganilo_fe`, whose slicer
  keeps only its front half as the amplifier's load; slicer, data, stab and
  dcop carry `ganilo_rx`. `tune` carries the DAC and `ganilo_fe`, and
  `chain` the whole top (design notes, 40).
- **tune** takes the DAC's 256 outputs from one DC sweep of a code level
  that drives the code pins (design notes, 37).
- **Bench sources have no corners** (tanh clock and envelopes, Gaussian
  kick): a corner a few attoseconds after a time point stopped the
  simulator on the oscillator pair (doc/records/stop.md).
- **The slicer** has a static preamplifier ahead of each input pair
  (σ 1.52 mV at tt), and the DAC's fine steps rely on matching (design
  notes, 33 and 34).
- **The drawn blocks** are simulated in `ganilo.toml` from signoff's
  extraction with each set of parallel fingers merged into one instance of
  multiplicity m (`make netlists`, `benches/merge_fingers.py`): the same
  single-finger devices at half the time a point, within 0.05% in
  frequency (design notes, 51). Their own configurations simulate
  signoff's extraction as it is. The kit's model gives a multi-finger
  device less gate capacitance than as many single fingers, so the drawn
  varactors would run 3% higher as ng fingers (signoff/pending,
  extraction_fingers).
- **The oscillator pair** is mirrored about the axis, not common-centroid:
  with one Nx = 1 device a side no centroid can be shared.

## 8 References

- "A 70.86 to 79.29 GHz Low-Power Self-Demodulator for OOK in 65 nm CMOS"
- "A 60 GHz Low-Power Injection-Locked Oscillator with Frequency Sweeping in 65 nm CMOS"
