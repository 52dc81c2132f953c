# ganilo — review table

The faults of the design review of the plan (R1–R9; the review and its fixes
are in the shared design-review document, "ganilo — design review of the
plan"), each with the test or run that shows it closed, or why it is still
open, its latest figure and the run that made it. "CI run" is `.ci/run` on a
clean clone of commit 084490f on 2026-12-22 (`signoff run
signoff/ganilo.toml`, all four corners); all its figures are in the README,
section Results.

| fault | test or run that shows it | state | latest figure (run) |
|---|---|---|---|
| R1 — RF pins had no bias point; headroom at ss_cold | `dcop` bench, rows `hbt_vbc` (0.4 V − Vbc of each signal-path npn13G2 ≥ 0) and `mos_sat` (Vds − Vdsat of each MOS that must stay saturated ≥ 0), every corner; the mixer holds the pins at ~0.25 V | closed on the schematic | `hbt_vbc` worst 393 mV (ff_cold); `mos_sat` worst 19.3 mV (ss_cold, the injector's replica pmos) (CI run) |
| R2 — resistive feedback loading the passive mixer | `stab` bench: the bbamp's −3 dB bandwidth (own row `bbamp_bw` ≥ 300 MHz) beside both phase margins; the mixer sees gates only (feedback through a second input pair) | closed on the schematic | bandwidth 510–679 MHz (worst ss_hot); phase margins 99–111° differential, 107–117° common mode (CI run) |
| R3 — no DC-coupled chain meets the slicer row | slicer MIM-coupled, τ ≥ 100 µs (own row `slicer_tau`), locked `slicer` row: 10 mismatch samples at every corner | open: 37 of 40 samples decide without error; at ff_cold one sample misses (offset) and two stop in the simulator (signoff/pending). `make mismatch` (200 samples) and the model's baseline-wander record not built yet | τ 125–229 µs; slicer errors 0 at tt, ss_cold, ss_hot, 5 at ff_cold sample 5 (CI run) |
| R4 — gain divided by the IP's own LO leakage | `lock` and `flat` divide by V_src and print `vsrc_mv`, `pin_mv` and `leak_mv` | closed | LO leakage at the pins 13.9–19.4 mV (17.2 at tt), 5–7× the −50 dBm V_src of 2.83 mV, which is why the gain is divided by V_src (CI run, `lock`) |
| R5 — sweep stops at the edge of the locking range or on a beat note | needs the sweep logic and the model (later issues); `chain` at this stage holds code 128 and counts 16 ones in a row as lock | open (not built) | — |
| R6 — locking-range budget | `range` bench: bisection of the offset a −50 dBm burst holds at mid code, own row `lock_range` ≥ 110 MHz, every corner | open (signoff/pending): the injected current is short (design notes, 8, 21) | 60 MHz at ss_cold (above f0) and ss_hot, 80 at ff_cold; no figure at tt, where ngspice stopped (design notes, 26) (CI run) |
| R7 — DAC switch tree off at mid-scale at ss_cold | `dac` bench at every corner: own rows `dac_lsb` (≤ 8 ns), `dac_fs` (≤ 30 ns), `dac_mono` (0), `dac_current` (≤ 50 µA); every switch is a rail-driven inverter device | partly: full overdrive, monotonic, settling 255→0 met; 1-LSB settling missed (signoff/pending) | 1 LSB 11.5–14.4 ns; 255→0 15.1–18.9 ns; 0 non-monotonic codes; 30–46 µA (CI run) |
| R8 — the CI budget was never counted | CI's wall time and each bench's time points and minutes (README, Benches) | open: CI takes 101 minutes on 8 cores against the 30 planned | README, Benches (CI run) |
| R9 — no tuning margin at code 255 | `tune` bench, locked rows `f_code0`, `f_code255`, `span16` at every corner, tmax 0.25 ps; the wires between blocks stay in the top for good (second review, case 5) | closed on the schematic | code 255 worst 63.69 GHz (ss_hot, ≥ 63); code 0 worst 58.64 GHz (ff_cold, ≤ 59) (CI run) |

## Second review of the plan (cases read, not simulated, by the reviewer)

Each case as it held for the plan, in brief, and what this build did with it.

| case | held for the plan? | state | shown by |
|---|---|---|---|
| 1 — the slicer's coupling droops an early-locked '1' through the threshold within a 10 µs preamble, and lock is dropped: with τ = 10 µs, a 25 mV '1' against a 12 mV threshold crosses it after ~7.5 µs (4 µs with a 3σ offset), and nothing in the plan's benches ran that long | yes: the architecture asked τ ≥ 10 µs and every bench ended within 100 ns | slicer part fixed: τ ≥ 100 µs asked and designed (pseudo-resistors set by a replica); own row `slicer_tau` ≥ 100 µs at every corner. The model's acquisition run through a whole 10 µs preamble and the data, failing if lock drops, is not built yet (listed in signoff/pending under `model`) | `stab` bench, `slicer_tau_us`: 125–229 µs, 173 at tt (CI run) |
| 2 — loss of lock goes undetected while the carrier is still on: a 200 MHz drift outside a ±140 MHz range leaves a ~143 MHz beat whose ones come every ~7 clocks, so "24 clocks with no '1'" never fires | yes: the plan's only loss rule is 24 clocks with no '1', and its loss test removes the carrier | not built yet: the sweep logic comes later. The rule for it, listed in signoff/pending under `sweep_logic`: also declare loss when a window of clocks holds no run of ones longer than a beat can produce, with that run and window published as a data-format rule, and test loss with the carrier on | — |
| 3 — the no-carrier baseband offset from LO self-mixing changes with code; a sweep (~5 µs) is shorter than the slicer's coupling time constant, so the change reaches the slicer and can flip every '0' (or hide a weak '1') | yes: the plan treated the offset as static and blocked by the coupling, and no bench moved the code with the carrier off while watching the baseband | measured, and the case holds for the circuit: the `tune` bench takes the bbamp's output with no carrier at each of its 33 codes and prints its change over the codes, own row `lo_offset_sweep` ≤ 3 mV (a quarter of the 12 mV threshold), every corner. Not run with mismatch, and not in a model yet: both listed in signoff/pending (`model`, `mismatch_record`) | `tune` bench, `bbo_span_mv`: 3.5–25.2 mV, 14.2 at tt, missed at every corner (CI run; signoff/pending) |
| 4 — a burst that starts while the sweep is already inside the locking range ends on a code at the middle of a cut-short run, far from the carrier, and a 4 ns zero then slips the phase past the point where the next '1' reads 0 | yes: the plan settles at the middle of the run of locking codes found going up | not built yet: the sweep logic comes later. Its rule, listed in signoff/pending under `sweep_logic`: after the run's upper end, step down until a code fails, then settle midway between the two ends; the model starts bursts at every sweep position and checks the data (`model`) | — |
| 5 — deleting the top's wire loads once osc_core and mixer are extracted also deletes the wires that join the blocks, which no block extraction holds; 3 fF a tank node moves code 255 down ~2% | yes: the plan deleted every wire-load capacitor on a drawn block's ports | fixed: the top's capacitors are estimates of the wires between blocks and stay for good (spice/ganilo.spice says so); the `f_code255` row is run with 3 fF on each tank node | `tune` bench, `f_code255_ghz`: worst 63.69 GHz at ss_hot (CI run) |
