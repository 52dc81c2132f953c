=====================
ganilo — review table
=====================

1 How to read it
================

Each fault found by a design review of ganilo or in its build is listed with
its failing case, its severity, the fix or the reason for none, and the test
or run that covers it with its latest figure. The faults come from four
reviews, the review of the plan (R1–R9), the second review of the plan
(cases 1–5), the review of the first build (R10–R15) and the review of
revision 2 of the architecture (R16–R20), and from the build itself
(S1–S2). Severity is *high* where a binding row of the specification fails
or cannot be shown, *medium* where an own row or a budget of the plan fails,
*low* where only a record or a document is missing.

"CI run" is ``.ci/run`` on a clean clone of commit 68b78c8 (2026-12-23,
``signoff run`` on every configuration, four corners, osc_core and the
mixer extracted in every bench); README section 3 gives its figures.
"sim" names a ``signoff sim`` run of one bench at one corner on the same
sources.

2 Review of the plan
====================

The table below holds R1–R9.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - fault
     - failing case
     - severity
     - fix or reason for none
     - test or run, latest figure
   * - R1
     - the RF pins had no bias point; switch gates above vdd, a cascode
       saturated at ss_cold
     - high
     - bases MIM-coupled and biased by a Vbe replica; pins at ~0.25 V held
       by the mixer; gates at CM + Vth from a replica; no cascode
     - ``dcop``, own rows ``hbt_vbc`` and ``mos_sat`` at every corner: see
       README section 3 (CI run). The operating point does not show the
       pair's swing into saturation, which the stop record measures
       (doc/records/stop.md)
   * - R2
     - resistive feedback loaded the passive mixer
     - medium
     - feedback through a second input pair; the mixer sees gates only
     - ``stab``, own row ``bbamp_bw`` ≥ 300 MHz beside both phase margins:
       344 MHz, 103° and 110° at tt, 325 MHz at ss_hot (CI run)
   * - R3
     - no DC-coupled chain meets the slicer row
     - high
     - MIM coupling at the slicer (τ ≥ 100 µs), threshold a third of the
       '1', slicer σ ≤ 1.6 mV
     - locked ``slicer`` row, 10 samples at every corner: 0 wrong
       decisions at tt, ss_cold and ff_cold, 1 of 10 samples wrong at
       ss_hot with the drawn core (CI run; pending, design notes 55); own
       rows ``slicer_tau`` (248 µs at tt) and ``slicer_sigma`` (1.5999 mV
       at tt, 1.41 at ss_cold, CI run); ``make mismatch``: 1.48 mV over 200
       samples at tt (doc/records/mismatch.md)
   * - R4
     - the gain benches divided by the IP's own LO leakage
     - medium
     - divide by the source's open-circuit peak V̂_src
     - ``lock`` and ``flat`` print ``vsrc_mv``, ``pin_mv``, ``leak_mv``:
       leakage 1.93 mV at tt against V̂_src 2.83 mV with the resistive
       neutralisation (sim of lock, tt; 17.2 mV before, design notes 52)
   * - R5
     - the sweep stops at the edge of the locking range or on a beat note
     - high
     - 16 ones ending a dwell; keep stepping, back to the middle of the run
     - not built: the sweep logic and the model come later
       (signoff/pending)
   * - R6
     - the locking-range budget contradicted itself
     - high
     - Δf_L ≥ 140 MHz at tt, ≥ 110 MHz at every corner
     - ``range``, own row ``lock_range``: 110 MHz held at no corner, 50 MHz
       held as the lower bound (CI run); open, six attempts in design
       notes 32, 38, 43 and 47 (the last two reached 110 MHz but lost the
       gain or multiplied the no-carrier offset); the slicer row's miss at
       ss_hot looks like a sample that locks slowly at 25 MHz (notes 55)
   * - R7
     - the DAC's switch tree was off at mid-scale at ss_cold
     - high
     - every switch with full overdrive; settling rows
     - ``dac``, own rows ``dac_lsb``, ``dac_3lsb``, ``dac_fs``,
       ``dac_rout``, ``dac_mono``, ``dac_current``: 1 LSB 5.5–7.1 ns over
       the corners (sim)
   * - R8
     - the CI budget was never counted
     - medium
     - tmax per deck, short runs, the README's bench table
     - CI's wall and CPU time: see R13
   * - R9
     - no tuning margin at code 255
     - high
     - typical f(255) ≥ 65.0 GHz, f(0) ≤ 57.8 GHz, ≥ 3 staggered banks
     - ``tune``, extracted: f(0) 57.55 GHz and f(255) 64.94 GHz at tt,
       under the 65.0 that the fix asks; f(0) 58.91 at ff_cold with 1.08
       V and f(255) 63.09 at ss_hot, steepest 16 codes 637 MHz (CI run):
       about 0.09 GHz of margin at each worst case (design notes 62)

3 Second review of the plan
===========================

The table below holds the five cases.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - case
     - failing case
     - severity
     - fix or reason for none
     - test or run, latest figure
   * - 1
     - the slicer's coupling droops an early '1' through the threshold
       within a 10 µs preamble
     - high
     - τ ≥ 100 µs; the model's acquisition runs through the whole preamble
     - own row ``slicer_tau``: 248 µs at tt (sim); the model is not built
   * - 2
     - loss of lock goes undetected with the carrier on
     - high
     - a window with no run of ones longer than a beat makes
     - not built: the sweep logic comes later
   * - 3
     - the no-carrier baseband changes with code and reaches the slicer
     - high
     - the injector's neutralisation through a resistor whose phase and
       drift follow the npn13G2's feedback nulls the LO in phase at the
       pins (design notes 52)
     - ``tune``, own row ``lo_offset_sweep`` ≤ 3 mV: 0.60 mV at tt, 1.18 at
       ss_cold, 0.41 at ss_hot, 0.45 at ff_cold (CI run); not yet run with
       mismatch (signoff/pending, mismatch_record)
   * - 4
     - a burst that starts inside the locking range settles off-centre
     - high
     - step down from the run's upper end and settle midway
     - not built: the sweep logic comes later
   * - 5
     - deleting the top's wire loads at extraction deletes the joins
     - medium
     - the top's capacitors stand for the joins and stay
     - ``spice/ganilo.spice`` keeps them in ``ganilo_fe``, which every
       bench carries

4 Review of the first build
===========================

The table below holds R10–R15.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - fault
     - failing case
     - severity
     - fix or reason for none
     - test or run, latest figure
   * - R10
     - the DAC was an R-2R ladder, monotonic only by matching at its major
       carry
     - high
     - a resistor string, 18 rppd and 70 MOS (design notes 33); its fine
       steps still rely on matching (about 7 σ), since a string monotonic
       by construction cannot meet 8 kΩ within 50 µA
     - ``dac_mono`` with 10 samples: 0 non-monotonic codes in each at tt
       (sim, 10 samples)
   * - R11
     - start-up loop gain below 2 at ss_hot
     - medium
     - none yet: the attempts on the locking range each broke another row
       or gave no gain (design notes 32, 38, 43 and 47); the band
       re-centred for the drawn core and the neutralisation that nulls the
       no-carrier offset took more of it (design notes 50, 52, 53)
     - ``stab``, own row ``osc_loop_gain`` at codes 0, 128, 255, extracted:
       1.70 at tt, 1.39 at ss_cold, 1.19 at ss_hot, 2.38 at ff_cold (CI
       run); the core starts at every corner and code in every transient
   * - R12
     - the slicer was a double-tail latch with σ ≈ 3.7 mV
     - high
     - a StrongARM with a second input pair, a preamplifier ahead of each
       pair (design notes 34)
     - own row ``slicer_sigma``: 1.5999 mV at tt and 1.41 mV at ss_cold
       over 30 samples (CI run), 1.48 mV over 200 at tt before the
       preamplifier's 1 µm loads (doc/records/mismatch.md; design notes 46
       and 48); locked ``slicer`` row: 1 of 10 samples wrong at ss_hot
       with the drawn core, 0 in the other 30 (CI run; design notes 55)
   * - R13
     - the sign-off took 680 CPU-minutes
     - high
     - the receiver level without the DAC, one 0.5 ps step, fewer and
       shorter runs (design notes 27)
     - CI's CPU time (README section 4): 276.5 CPU-minutes and 2342 s of
       wall time for the three configurations on this machine, against 200
       and 1800 s (CI run; pending, cpu_budget); the same benches took 168.6
       and 1443 s in the run of be89a4c on that session's machine, 220 and
       1819 s in the run of 556dbde. One thread a run, the extraction's
       fingers merged, the front end without the slicer's latch, the clock held where no
       decision is read, shorter lock and range runs (design notes 39, 40,
       49, 51 and 57); the model and the logic are still to come
   * - R14
     - bench elements acted on IP nodes
     - medium
     - ``start_hold`` removed; clock and code pins through 50 Ω with 20 ps
       edges; bursts from 6 ns
     - the decks (benches/); start-up record doc/records/startup.md
   * - R15
     - a failed simulation still printed figures; the simulator stopped
     - high
     - every deck checks that each analysis completed and each measure
       succeeded, else prints ``ERROR`` and quits; the stops came from
       source corners, now smooth (design notes 30)
     - doc/records/stop.md; CI run: every row that has a bench gave a figure
       at every corner

5 Review of revision 2
======================

The table below holds R16–R20.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - fault
     - failing case
     - severity
     - fix or reason for none
     - test or run, latest figure
   * - R16
     - one sweep pass is longer than the acquisition limit
     - high
     - coarse stride of 3 codes; a 3-LSB settling row
     - own row ``dac_3lsb``: 5.9–7.3 ns over the corners (sim); the model's
       acquisition is not built
   * - R17
     - the chain with the walk costs far more than its line
     - medium
     - the chain's step from a convergence run; a short walk
     - not built: the chain with the logic comes later
   * - R18
     - section 5 of the architecture was not counted bottom-up
     - medium
     - the README's bench table from measured CPU-minutes
     - README section 4 (CI run)
   * - R19
     - no allowance for the drawn core's tank wiring
     - high
     - typical f(255) ≥ 66.1 GHz
     - osc_core drawn (layout/osc_core.py, DRC 0, LVS match), the band
       re-centred for it with larger bank MIMs, closer taps and a 66.55 pH
       tank (design notes 50, 53 and 63): the ``osc`` bench gives 64.06 GHz
       at ss_hot and 65.92 at tt, and ``tune`` f(255) 64.94 at tt, under
       the 66.1 that the fix asks; every bench of ganilo.toml runs both
       drawn blocks extracted (README section 3; CI run). The drawn varactors modelled
       as ng fingers run 3% higher than signoff's extraction gives them
       (design notes 51; signoff/pending, extraction_fingers); the mixer's
       own row, with the core as its schematic, misses at tt and ff_cold
       (design notes 58)
   * - R20
     - the start-up fix shrinks the locking range
     - high
     - i_inj/I_tail ≥ 2.2% at every corner
     - 1.16% at tt, 1.02% at ss_hot (scratch block deck, design notes 32);
       injection into the pair's bases gave less (design notes 38); an
       input match raised i_inj 1.5 to 2 times but cost gain or offset
       (design notes 43 and 47); open

6 Faults found in the build
===========================

The table below holds the faults found in the build, S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - fault
     - failing case
     - severity
     - fix or reason for none
     - test or run, latest figure
   * - S1
     - code 0 at 59.02 GHz at ff, -20 C, 1.08 V
     - high
     - the band re-centred, tank 66.55 pH (design notes 62, 63)
     - locked row ``f_code0_lv``: 58.91 GHz (CI run); every supply and
       temperature crossing 58.91 or less (crossings record, section 8)
   * - S2
     - README gave lock times and the function row without their conditions
     - low
     - the carrier's arrival phase and the chain's bit pattern stated
     - README section 3
