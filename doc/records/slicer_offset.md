# Slicer offset

`signoff sim signoff/ganilo.toml slicer_offset --corner tt --samples 30` and
the same at ss_cold: the StrongARM slicer alone, its input-referred offset
found by a threshold search on the coupled inputs in each fixed-seed
mismatch sample (30 samples a corner).

| corner | sigma | mean | least | greatest |
|---|---|---|---|---|
| tt | 1.52 mV | -0.32 mV | -4.14 mV | +2.02 mV |
| ss_cold | 1.26 mV | -0.50 mV | -2.83 mV | +1.86 mV |

The budget is 1.6 mV. The same search runs in CI as the own row
slicer_sigma. `make mismatch` gives 1.40 mV over 200 samples at tt
(doc/records/mismatch.md).
