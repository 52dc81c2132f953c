# Time step and reltol

## 1 What was run

The free-running frequency of the whole first-build top (commit f2f4406,
code 128, tt, RF source at zero amplitude, vtune held by the first build's
start-up hold) was counted over 100 periods from 2.5 ns at four values of
tmax, trapezoidal rule, reltol 1e-4. The deck was a scratch copy of the tune
bench run with plain ngspice; `make timestep BENCH=tune
STEPS=0.125e-12,0.25e-12,0.5e-12` makes the same run through the project's
bench and has not been run on this build yet.

The table below gives the count as simulated and prewarped for the
trapezoidal rule at the step h, f = tan(pi f_h h)/(pi h).

| tmax (ps) | time points in 4.5 ns | f as simulated (GHz) | f prewarped (GHz) |
|---|---|---|---|
| 0.125 | 36,074 | 61.6624 | 61.6744 |
| 0.25 | 18,074 | 61.5829 | 61.6309 |
| 0.5 | 9,083 | 61.4165 | 61.6077 |
| 1 | 6,218 | 61.1526 | 61.9162 |

At 0.5 ps the step stays at tmax (9,083 points in 4.5 ns), so the prewarp
holds: the prewarped count is 67 MHz (0.11%) below the one at 0.125 ps, less
than the first build's 0.25 ps count without prewarp (92 MHz below). At 1 ps
the step falls to 0.72 ps on average, the prewarp no longer applies, and a
frequency from one run cannot be carried into another run at the same step.

## 2 Choice

Every 60 GHz transient runs at tmax 0.5 ps (`benches/stimulus.inc`, tmax).
`tune` prewarps its count; the other decks place the carrier from the f0
that they measure at the same step, which cancels the error. The tune
figures therefore read about 0.1% low.

reltol: the same scratch deck at 0.5 ps with reltol 1e-3 counted 61.5969 GHz
prewarped (11 MHz below 1e-4) with 9% fewer Newton iterations (38,546 against
42,395). reltol stays 1e-4.

## 3 The lock bench at three steps

`signoff sim signoff/ganilo.toml lock --corner tt --at tmax=0.5e-12,1e-12`
and the same with `--at tmax=0.25e-12`, on the whole receiver (third build
before the slicer's split, design notes, 40). The carrier sits at f0 ± 25
MHz from the f0 that each run measured at its own step.

| tmax (ps) | f0 (GHz) | t25 (ns) | t40 (ns) | gain +25 / -25 MHz (dB) | CPU-minutes |
|---|---|---|---|---|---|
| 0.25 | 61.630 | 4.57 | 5.12 | 19.87 / 21.61 | 10.6 |
| 0.5 | 61.460 | 4.41 | 4.95 | 19.75 / 21.63 | 7.7 |
| 1 | 61.209 | 3.96 | 4.29 | 21.09 / 21.12 | 7.6 |

At 0.5 ps the lock times are within 4% of the 0.25 ps run and the gain
within 0.12 dB, inside the tolerance of the architecture (lock time 10%,
gain 0.2 dB). At 1 ps the gain moves by 1.3 dB and the run costs as much
as at 0.5 ps, since the truncation-error control holds the step near
0.5 ps. Every 60 GHz transient stays at 0.5 ps.

## 4 Not run yet

The runs of range, flat, slicer, chain and data at 0.25 ps and at reltol
1e-3 (`make timestep BENCH=...`) have not been made; they share the lock
bench's blocks and step.

## 5 Codes of the tune bench

Codes 32 apart give the steepest 16 codes within 0.5% of codes 16 apart: on
the tune.dat of a run of 14 codes 16 apart at tt (the first build's core,
the R-2R DAC), 578.7 MHz from every second code against 576.1 MHz from all.

## 6 What a time point costs

A scratch copy of the slicer deck (sample 1 at tt, as the CI run of
0496a1d wrote it) was run with plain ngspice: the operating point, then
the RF-off run to 7.2 ns at tmax 0.5 ps. ngspice's `rusage all` gave the
counts in the table below.

| run | time points | Newton iterations | analysis time (s) | device load time (s) |
|---|---|---|---|---|
| reltol 1e-4, as the benches | 14,413 | 68,147 | 21.05 | 18.92 |
| reltol 1e-3 set after the `reset` | 14,408 | 60,874 | 21.03 | 18.72 |
| tmax 0.7 ps, reltol 1e-4 | 12,077 | 57,343 | 18.98 | 17.08 |

The device load takes 90% of the time, and it goes with the time points,
not with the Newton iterations: 11% fewer iterations at reltol 1e-3 saved
nothing. At 0.7 ps the step no longer stays at tmax (10,286 points if it
did), so 17% fewer points than at 0.5 ps would need give only 10% less
time, and the step varies as at 1 ps (section 3). reltol 1e-3 also moved
the f0 counted from 6 ns by -27 MHz (61.8561 against 61.8833 GHz). A
bench's CPU time is therefore its simulated nanoseconds times the devices
that it carries, and neither tmax nor reltol is a lever.

## 7 reltol in a deck's control block

Every deck sets `option reltol=$&rtol` at the top of its `.control`
block and then runs each transient after `alterparam` and `reset`. The
`reset` reloads the circuit with the header's `.option reltol=1e-4` (the
`[spice]` options of the sign-off configuration), so rtol reaches no run
after a reset. The scratch deck of section 6 with `option reltol=1e-3`
before its reset gave the same 68,147 iterations and the same figures as
reltol 1e-4; vntol and abstol set there were lost the same way. The
reltol half of `make timestep` (`--at rtol=1e-3,1e-4`) therefore runs the
same deck twice for every deck but tune, which had no reset. The 9% of
section 2 came from a scratch deck, not from a bench.
