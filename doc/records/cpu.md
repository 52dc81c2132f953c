# CPU time of the benches

## 1 What was run

Each changed bench was run at tt with `signoff sim signoff/ganilo.toml
BENCH --corner tt -j 2 --out build/signoff/NAME` from the working copy,
and the unchanged bench the same way from a copy of commit 1a1d30d.
Benches that were tried and not kept are reported as well. CPU
time is the user and system time of the whole command, ngspice included
(`/usr/bin/time`). The machine was shared with other work, and the same
deck's CPU time a time point varied by up to 15% between runs (lock at
tt, section 3), so the table of each bench also gives its time points,
which do not vary. The CI run of 0496a1d ran the same circuits and
benches as commit 1a1d30d and gives the unchanged figures at the other
corners.

A time point costs the same whatever the Newton iterations (Time step and
reltol, section 6), so a bench's CPU time is its simulated nanoseconds
times the devices that it carries. The levers are therefore shorter runs
and fewer devices.

## 2 tune, not kept

A tune deck whose transients did not carry the DAC was tried. A second DC
sweep with 1 uA into vtune gave the DAC's output resistance at every code
(0.35 to 6.85 kohm at tt), and two AC runs at 123 GHz its output
capacitance at code 128 (26.9 to 29.3 fF over the corners). Each
transient held vtune at the level that the first sweep gave for its code,
behind that resistance and capacitance. A first try with the resistance
alone read f0 36 to 47 MHz high at every code (tt).

The table compares the figures of the unchanged bench (tt on the copy of
1a1d30d, the other corners in the CI run of 0496a1d) with the tried deck.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f_code0_ghz | 57.7457 / 57.7453 | 57.0769 / 57.0810 | 56.4445 / 56.4465 | 58.7019 / 58.6998 |
| f_code255_ghz | 65.6588 / 65.6432 | 64.8888 / 64.8795 | 63.7216 / 63.7143 | 67.1610 / 67.1421 |
| span16_max_mhz | 578.79 / 575.35 | 578.54 / 575.64 | 537.88 / 536.48 | 619.43 / 612.37 |
| bbo_span_mv | 11.598 / 11.167 | 12.761 / 12.349 | 2.820 / 2.545 | 20.788 / 20.38 |
| CPU-minutes | 3.85 / 2.59 | 4.5 / 2.69 | 3.8 / 2.29 | 5.4 / 2.77 |

The CPU-minutes before the slash at ss_cold, ss_hot and ff_cold are
those of the CI run of 556dbde. The frequencies stay within 0.03%, but
the change of the no-carrier baseband over the codes (the row
lo_offset_sweep, at most 3 mV) reads 0.3 to 0.4 mV lower, 10% at ss_hot,
where the row is met. With the DAC, vtune sits 0.6 to 0.9 mV above its DC
level during the count and settles more slowly than behind a resistance
and a capacitance, and the baseband offset follows vtune. A bench change
that lowers a met row's figure by 10% eases it, so tune keeps the DAC.

A second try fitted the DAC's output admittance at code 128 (157 fF at 1
GHz, 42 fF and 21 mS at 123 GHz, tt) by 36 fF at vtune and 45 ohm to a
node of 124 fF, behind the rest of the output resistance. vtune during
the count then matched the DAC (0.40057 against 0.40059 V at code 255),
but bbo_span_mv read 12.097 against 11.598 at tt and 3.194 against 2.820
at ss_hot, and f_code0_ghz 57.720 against 57.746 at tt. It was not kept
either.

## 3 lock

A burst first runs 14 ns after its edge instead of 20 ns (`tburst`). The
rule that decides a burst is unchanged, and an undecided burst runs again
for the limit plus 5 ns. Every burst at tt and ff_cold was decided in 14 ns.

The table gives each burst's lock time and gain, unchanged (20 ns) and
changed (14 ns), from `signoff sim ... lock` at tt on both copies and at
ff_cold against the CI run of 0496a1d.

| burst | tt, 20 ns | tt, 14 ns | ff_cold, 20 ns | ff_cold, 14 ns |
|---|---|---|---|---|
| +25 MHz | 4.455 ns, 19.775 dB | 4.561 ns, 19.716 dB | 3.765 ns, 19.752 dB | 3.924 ns, 19.626 dB |
| -25 MHz | 3.024 ns, 21.640 dB | 3.162 ns, 21.642 dB | 2.995 ns, 22.071 dB | 3.162 ns, 22.051 dB |
| +40 MHz | 4.983 ns, 17.836 dB | 5.055 ns, 17.783 dB | 4.050 ns, 18.033 dB | 4.218 ns, 17.842 dB |
| -40 MHz | 1.713 ns, 21.236 dB | 1.950 ns, 21.267 dB | 2.621 ns, 22.095 dB | 2.860 ns, 22.101 dB |
| time points | 230,155 | 182,131 | | |
| CPU-minutes | 4.06 | 3.49 | | 3.74 |

The rows' figures (the longer lock time of each pair, the lower gain of
the ±25 MHz pair) move by +1.4% to +4.2% and by -0.06 dB at tt and
-0.13 dB at ff_cold, inside 10% and 0.2 dB, each towards its limit. The
shorter lock time at -40 MHz moves by 14% at tt and 9% at ff_cold, since
the final phase is then taken 6 ns earlier while the phase still creeps
by 0.7 deg. A 16 ns first run (`--at tburst=16e-9`, tt) gave 1.909 ns
there and saved 14% of the time points instead of 21%. At ss_cold, where
the +40 MHz burst locks slowest, the 14 ns deck gave 4.497, 2.825 and
5.039 ns and 20.590 and 21.626 dB for +25, -25 and +40 MHz, against
4.496, 2.776 and 5.089 ns and 20.604 and 21.622 dB in the CI run of
0496a1d. The CPU time of the 14 ns deck at tt was 3.71 and 3.49
CPU-minutes in two runs of the same deck.

## 4 range

Three changes, none in the rule that judges a burst:

- The first burst counts f0 over 60 periods from 4.75 ns, before its
  edge, then stops, places the carrier and resumes (`stop`, `alter`,
  `resume`). The separate RF-off run is gone.
- A burst whose phase spans more than 30 deg in the first 2 ns of its
  last 10 ns cannot hold within 10 deg of any mean, so it stops there.
- The row is the smaller side. Once a side holds only 50 MHz, the other
  side starts at 50 MHz.

The table compares the bursts run at tt on both copies, and at ff_cold
the CI run of 0496a1d against a run of the changed deck that still
checked the hold every nanosecond.

| | tt, unchanged | tt, changed | ff_cold, CI run of 0496a1d | ff_cold, changed |
|---|---|---|---|---|
| f0_ghz | 61.4597 | 61.4624 | 62.8871 | 62.8907 |
| +110 MHz | 159.5 deg off | spans 44.6 deg by 16 ns | 180.5 deg off | spans 40.5 deg by 15 ns |
| +50 MHz | 2.21 deg off | 2.73 deg off | 1.57 deg off | 2.05 deg off |
| -110 MHz | 160.7 deg off | not run | 265.8 deg off | not run |
| -50 MHz | 3.20 deg off | 1.29 deg off | 0.56 deg off | 0.92 deg off |
| range_mhz | 50 | 50 | 50 | 50 |
| time points | 254,556 | about 164,000 | | |
| CPU-minutes | 4.59 | 3.08 | | 3.47 |

Each burst holds or fails as before. f0 counted before the edge reads 2.7
to 3.6 MHz (0.006%) higher, which moves the held phases by up to 3 deg
against the 10 deg of the rule. Each stop and resume moves the phase a
little: against the same deck with no check in the hold window, a check
every nanosecond moved the largest deviation by 0.12 to 0.18 deg and the
single check at 2 ns by 0.01 deg (tt). At ss_hot, where f0 is lowest,
the changed deck counted 59.5798 GHz against 59.5796 in the CI run of
0496a1d and held +50 and -50 MHz at 3.15 and 1.99 deg against 3.12 and
2.10 deg, range_mhz 50, in 2.79 CPU-minutes. At ss_cold the final deck
counted 60.5971 against 60.5936 GHz and held +50 and -50 MHz at 1.76 and
0.75 deg against 2.22 and 0.67 deg, range_mhz 50, in 3.20 CPU-minutes.

## 5 chain, not kept

The DAC costs 40% of the chain's time points. A chain that replaced it by
its level, output resistance (4.32 kohm), capacitance (28.2 fF) and static
supply (40.2 uA, added to the power) took 5.05 instead of 8.87
CPU-minutes at tt with the same power (10.4534 against 10.4531 mW), but
decided 0 bits wrong instead of 2 (bits 6 and 14) and flagged lock at 16.5
instead of 17.5 ns. f0 read 21 MHz lower (61.4185 against 61.4393 GHz).
The chain keeps the DAC.

## 6 slicer and data

The slicer's burst run now stops 10 ps after its last decision read
(22.26 ns) instead of at 23 ns. A sample's time points fall from 60,431
to 58,951 (2.4%). In all 10 samples at tt and at ss_cold (`signoff sim
... slicer --corner tt -j 1` and `--corner ss_cold -j 1`) f0, the coupled
inputs' move, the bbamp's '1' level and errors (0) read exactly as in the
CI run of 0496a1d. The two runs took 14.65 and 15.40 CPU-minutes, against
15.5 and 17.4 in the CI run of 556dbde and 13.7 and 14.2 in that of
0496a1d, which shows the spread of CPU time between runs more than the
2.4%.

Nothing larger was found. The RF-off run measures how far the coupled
inputs move from the operating point, over 6.2 to 7.2 ns. In the scratch
deck of Time step and reltol, section 6, that move fell from 63.5 mV at
3 ns to 58.1 mV at 6 ns and 57.7 mV at 7.2 ns (0.5 ns windows), so the run
cannot be shorter. Its result is the burst run's initial condition, so
the two runs cannot be one, and ngspice cannot start a run from another
run's state. A sample thus needs 29.5 ns of the whole receiver, about 1.5
CPU-minutes in the CI run of 556dbde. The data bench needs its 8 ns
RF-off run and its 90 ns burst for the same reasons. Both carry only the
blocks between the RF pins and the latch's output.

## 7 Sign-off total

The table estimates each changed bench's CPU-minutes a corner in the CI
run of 556dbde (220 CPU-minutes, the bench table of the project
description), scaled by the CPU ratio of the changed to the unchanged
deck at tt above (lock 0.86, range 0.67) and for the slicer by its time
points (0.976). The time points alone would give lock 0.79 and range
0.65.

| bench | tt | ss_cold | ss_hot | ff_cold | total | before |
|---|---|---|---|---|---|---|
| lock | 4.3 | 4.5 | 3.9 | 5.0 | 17.6 | 20.5 |
| range | 3.2 | 3.4 | 2.8 | 3.6 | 13.1 | 19.5 |
| slicer | 15.1 | 17.0 | 13.3 | 19.0 | 64.4 | 66.0 |

The other benches are unchanged, so the sign-off falls from about 220 to
about 209 CPU-minutes, against the 150 aimed at. Tune (18), the slicer
(64), chain (39) and data (21) stay above their aims of 14, 40, 24 and
16, for the reasons of sections 2, 5 and 6. The runs of this record at
ff_cold took 3.74 (lock) and 3.47 (range) CPU-minutes.

## 8 In the sign-off

The CPU-minutes above were taken before every run was set to one thread
(design notes, 49), so they include each run's own threads. The CI run
of be89a4c, with one thread a run, the drawn blocks extracted with their
fingers merged and the benches of sections 3, 4 and 6, took 168.6
CPU-minutes (bash `times`) and 1443 s; the README's bench table gives
each bench a corner from that run.
