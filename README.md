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

The table of every row at every corner is filled from the CI run (`.ci/run` on a clean clone) in the commit that follows it.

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

The table of time points and minutes at tt is filled from the same run.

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
