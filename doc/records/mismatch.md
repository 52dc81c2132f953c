# Slicer offset over 200 samples

`make mismatch` (`signoff sim signoff/ganilo.toml slicer_offset --corner tt
--samples 200 -j 2`): the StrongARM slicer alone, its input-referred offset
found by a threshold search on the coupled inputs in each of 200 fixed-seed
mismatch samples (seeds 1 to 200) at tt, 1.2 V, 27 C. The search brackets
the threshold by 16 mV either side and halves the bracket ten times, so each
offset is resolved to 31 uV.

The table gives the offset over the 200 samples.

| corner | samples | sigma | mean | least | greatest |
|---|---|---|---|---|---|
| tt | 200 | 1.40 mV | +0.02 mV | -4.27 mV (sample 36) | +3.02 mV (sample 124) |

The budget is sigma <= 1.6 mV, and the row slicer_sigma is met at 1.404 mV.
No sample lies beyond 3 sigma of the budget (4.8 mV) from zero or from the
mean. Every sample gave a figure: no transient stopped, no decision went
unread and every bracket held. The first 30 samples are those of the CI row
and give 1.52 mV and -0.32 mV as before (doc/records/slicer_offset.md).

In 7 samples (6, 32, 80, 98, 107, 126 and 199) one search step left q and
qb short of full swing at the read time, 0.75 ns after the clock edge. Each
such step lay within 16 uV of that sample's trip point, where the latch
resolves slowest, and the search took the larger of q and qb as its
decision. A wrong decision there would move that sample's offset by less
than 0.05 mV.

The run took 28.1 CPU-minutes (user and system time of the make), 14.2
minutes of wall time with two ngspice at a time, about 0.14 CPU-minutes a
sample.


## After the slicer's split

The slicer became two cells (design notes, 40), which changed the order in
which the samples draw their devices, so each seed now gives another
sample. The same search, `signoff sim signoff/ganilo.toml slicer_offset
--corner tt --samples 200 -j 2` on commit f8246d0, gives the table below.

| corner | samples | sigma | mean | least | greatest |
|---|---|---|---|---|---|
| tt | 200 | 1.48 mV | -0.03 mV | -4.39 mV (sample 5) | +4.02 mV (sample 153) |

The budget of 1.6 mV is met over 200 samples. The first 30 samples, those
of the CI row, give 1.75 mV (design notes, 46). No sample lies beyond
4.8 mV.
