# ganilo

ganilo is a 57–64 GHz on-off-keying self-demodulator, hard IP on IHP SG13G2:
the received carrier injection-locks an npn13G2 LC oscillator, whose
constant-amplitude output drives a passive mixer against that same carrier, so
the baseband follows the RF envelope with no PLL; an 8-bit DAC sweeps the tank
across the band until a StrongARM-type slicer sees the all-ones preamble.

This is the first build of the specification ("First, the whole circuit is
built as hand-written SPICE, working at typical in ngspice"): every block as
transistors, a bench for every transistor row, run at every corner. The
sweep logic, the model, the layouts and the datasheet come later and stand in
`signoff/pending`.

```
 100 ohm diff source (bench, DC-blocked)
  rfp/rfn ──┬──────────────────────────────┐ pins at CM ≈ 0.3 V (held by the mixer)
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

## Results

Every row at every corner from the last whole run: `.ci/run` on a clean
clone of commit 084490f (2026-12-22; `signoff run signoff/ganilo.toml`, all
four corners, the slicer row with 10 mismatch samples at each). For a row
with a minimum only, the least value at each corner; with a maximum only,
the greatest; the slicer's figure is wrong decisions per sample. "no
figure": ngspice stopped with "timestep too small" in an oscillator
npn13G2 in that run (design notes, 26); those figures come from the run's
logs, the rest from its values table. "pending": in `signoff/pending`, with
its reason.

That run ended **SIGNOFF FAIL**: flat50, flat30 and lock_flag, which have
no figure at ff_cold, were not yet on the pending list. They are now, in
the commit after it. The whole run has not been repeated since; an earlier
run of the same sources (commit c8015fd, stopped by hand before range and
data ended) gave the same figures in every bench that it finished.

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|---|
| f_code0 | ≤ 59 | GHz | 57.7 | 57 | 56.4 | 58.6 | met |
| f_code255 | ≥ 63 | GHz | 65.6 | 64.8 | 63.7 | 67 | met |
| span16 | ≤ 800 | MHz | 578 | 580 | 539 | 611 | met |
| lock25 | ≤ 20 | ns | 7.14 | 10.9 | 8.69 | 9.22 | met |
| lock40 | ≤ 40 | ns | 13.2 | 9.68 | 15.6 | 9.02 | met |
| gain | ≥ 18 | dB | 19.2 | 19.4 | 19.7 | 19.5 | met |
| flat50 | ≥ -1 ≤ 1 | dB | -0.308 | -0.129 | -0.034 | no figure | pending |
| flat30 | ≥ -1 ≤ 1 | dB | 0.201 | 0.137 | -0.123 | no figure | pending |
| slicer | ≤ 0 | decisions | 0 | 0 | 0 | 5 (sample 5); no figure (samples 2, 7) | pending |
| acquisition | ≤ 10 | us | — | — | — | — | pending: no bench yet |
| power | ≤ 16 | mW | 10.9 | — | — | — | met |
| function | ≤ 0 | bits | 0 | 2 | 0 | no figure | pending |
| lock_flag | ≥ 1 | flag | 1 | 1 | 1 | no figure | pending |
| stability_dm | ≥ 45 | degrees | 104 | 99.3 | 111 | 100 | met |
| stability_cm | ≥ 45 | degrees | 110 | 110 | 117 | 107 | met |
| model_gain | ≥ -1.5 ≤ 1.5 | dB | — | — | — | — | pending: no bench yet |
| logic_bench | ≤ 0 | checks | — | — | — | — | pending: no bench yet |
| logic_reset | ≤ 0 | outputs | — | — | — | — | pending: no bench yet |
| flow_drc | ≤ 0 | violations | — | — | — | — | pending: no bench yet |
| setup_slow | ≥ 0 | ns | — | — | — | — | pending: no bench yet |
| hold_slow | ≥ 0 | ns | — | — | — | — | pending: no bench yet |
| setup_fast | ≥ 0 | ns | — | — | — | — | pending: no bench yet |
| hold_fast | ≥ 0 | ns | — | — | — | — | pending: no bench yet |
| cover57 | ≤ 57 | GHz | 57.7 | 57 | 56.4 | 58.6 | stretch, gates nothing |
| cover64 | ≥ 64 | GHz | 65.6 | 64.8 | 63.7 | 67 | stretch, gates nothing |
| rate1g | ≤ 0 | bits | 15 | 13 | 13 | 9 | stretch, gates nothing |
| lock_range | ≥ 110 | MHz | no figure | 60 | 60 | 80 | pending |
| bbamp_bw | ≥ 300 | MHz | 588 | 546 | 510 | 679 | met |
| slicer_tau | ≥ 100 | us | 173 | 131 | 229 | 125 | met |
| lo_offset_sweep | ≤ 3 | mV | 14.2 | 14.5 | 3.49 | 25.2 | pending |
| hbt_vbc | ≥ 0 | mV | 398 | 399 | 407 | 393 | met |
| mos_sat | ≥ 0 | mV | 102 | 19.3 | 40.9 | 123 | met |
| dac_lsb | ≤ 8 | ns | 12.9 | 14.2 | 14.4 | 11.5 | pending |
| dac_fs | ≤ 30 | ns | 17 | 18.6 | 18.9 | 15.1 | met |
| dac_mono | ≤ 0 | codes | 0 | 0 | 0 | 0 | met |
| dac_current | ≤ 50 | uA | 37.5 | 30.9 | 30.3 | 46.2 | met |

## On a fresh machine

ganilo needs `signoff`, the project's sign-off tool (installed on the
machine, `signoff help`), ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

    make demo    # the chain bench at tt through signoff sim: prints the bits sent and the bits decided
    make test    # the whole sign-off as CI runs it: signoff run on every configuration in signoff/

`make` alone lists the targets; `make sim BENCH=lock CORNER=ss_hot` runs one
bench at one corner while designing. CI (`.ci/run`) installs what is missing,
runs `make test` and prints `signoff/pending`.

## Benches

Plain ngspice decks in `benches/`, sharing `benches/stimulus.inc` (power
levels, V̂_src, threshold, clock, source, start-up aids). Every deck carries
the whole top (`spice/ganilo.spice`), so a time point costs ~2.5 ms (124 MOS
at ~4.6 µs a Newton iteration, ~3.8 iterations a point: design review R8).

Minutes at tt are wall time in that CI run, with eight runs at a time on
eight cores; time points are each run's stop time over tmax, summed over
the runs of the deck (the simulator takes at least that many).

| bench | runs of the deck | time points | tmax | minutes at tt |
|---|---|---|---|---|
| tune | 33 codes | 533,000 | 0.25 ps | 30 |
| lock | f0, then 4 bursts | 712,000 | 0.25 ps | 38 |
| range | f0, then 6 bursts | 399,000 | 0.5 ps | 22 |
| flat | f0, then 3 bursts | 103,000 | 0.5 ps | 6 |
| slicer | f0, then 1 burst; 10 samples | 101,000 a sample | 0.5 ps | 5 a sample |
| chain | f0, then 1 burst | 232,000 | 0.5 ps | 12 |
| data | f0, then 1 burst | 212,000 | 0.5 ps | 11 |
| dac | 1 transient and 256 operating points | 56,000 | 10 ps | 0.5 |
| stab | 6 AC sweeps | 1,550 frequencies | — | < 0.1 |
| dcop | 1 operating point | — | — | < 0.1 |

`make test` took 6091 s (101 minutes) in that run, against the 30 minutes
planned (design review R8, open): the lock bench at 0.25 ps and the slicer's
40 runs set the length, and the own row `lock_range` runs last.

## Interface

| pin | direction | level |
|---|---|---|
| rfp, rfn | in | RF, 100 ohm differential source through DC blocks; DC ≈ 0.3 V set inside |
| d7..d0 | in | DAC code, 0/vdd; vtune = vdd/3 · code/256, f rises with code |
| clk | in | slicer clock, 1 GHz, 0/vdd |
| thp, thn | in | slicer threshold, DC at 0.3·vdd ± vthr/2 (vthr = 12 mV) |
| q, qb | out | decision, full swing, held for the period |
| iref | in | 100 µA from the bench, fed from vdd |
| vdd, vss | supply | 1.08–1.32 V, ground |

## Layout of the repository

    spice/      one block a file (hand-written subcircuits) and the top, ganilo.spice
    benches/    ngspice decks, their stimulus and one post script (tune_span.py)
    signoff/    ganilo.toml (benches, own rows), ganilo.limits.toml (locked copy), pending
    docs/       review.md (design review table), design-notes.md (design failures)
    Makefile    help, demo, test, sim, clean
    .ci/run     CI

## What differs from the architecture, and why

- **bias** has no `ib_slc`: the slicer is dynamic and takes its input common
  mode from the threshold pins, so it needs no bias current.
- **dac8** is an R-2R ladder with CMOS leg drivers (32 MOS) instead of the
  two-level string (118 MOS with its decoding): the string doubled the time of
  every bench (design notes, 18). It keeps full overdrive and monotonicity;
  its 1-LSB settling misses the 8 ns own row, as the string's did.
- **inj_gm**'s emitters are degenerated (33 Ω each, 90 fF between them): a
  phase lead at 60 GHz that puts the LO nearly in phase with the RF at the
  mixer, worth ~3 dB of gain above f0 (design notes, 21).
- **Wire loads** in the top are estimates of the wires between blocks and
  stay once osc_core and mixer are drawn (second review of the plan, case 5).
- **Reading the bits**: chain and data read each bit one clock after its
  last clock edge, the receiver's ~1 ns latency (design notes, 23).
- **Integration method**: trapezoidal everywhere but in `slicer` and
  `range`, which switch to gear where trap stopped (design notes, 22).
- **Locking range** is searched in a bench of its own, `range`, so that it runs
  beside `lock` instead of after it; `lock` runs bursts of 30 ns (±25 MHz) and
  50 ns (±40 MHz), each 10 ns longer than its limit plus the 5 ns final window
  needs, instead of 40 and 60 ns.
- **tmax**: 0.25 ps in `tune` and `lock` (frequency and phase rows); 0.5 ps in
  the other transient decks, the same in every run of each trim search.
- **Start-up aids** in `benches/stimulus.inc`: vtune is held on 100 pF through
  1 kΩ until 1.5 ns while the oscillator starts, and the slicer's coupled
  inputs start charged to the offsets that the deck's own RF-off run measured;
  both stand for a receiver that has been running for long (design notes,
  19).

## References

- "A 70.86 to 79.29 GHz Low-Power Self-Demodulator for OOK in 65 nm CMOS"
- "A 60 GHz Low-Power Injection-Locked Oscillator with Frequency Sweeping in 65 nm CMOS"
