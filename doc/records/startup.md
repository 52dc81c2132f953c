# Frequency settling after start-up

## 1 What was run

`make startup CORNER=tt` (`signoff sim benches/records.toml startup --corner
tt --at code=0,128,255`): the whole top from its operating point with the
sub-mV kick, 16 ns, the frequency counted over windows of 25 periods and
vtune averaged over each window. No bench element acts on vtune.

## 2 Results

The table gives the frequency less that of the last window at code 128, tt.

| time (ns) | R-2R DAC, 15 kohm | string DAC, 4.3 kohm |
|---|---|---|
| 0.85 | +345 MHz | +24 MHz |
| 1.7 to 2.0 | +265 MHz | +59 MHz |
| 3.3 | +166 MHz | +23 MHz |
| 4.1 to 4.5 | +110 MHz | +13 MHz |
| 5.7 | +72 MHz | +11 MHz |
| 6.5 to 6.9 | +41 MHz | +7 MHz |
| 8.2 | +18 MHz | -7 MHz |
| 10 to 15 | within +-12 MHz | within +-9 MHz |

The R-2R column is the first build's DAC (run on a working copy before the
string replaced it); the string column is the DAC of this build, run on a
working copy before the StrongARM slicer and the smooth bench sources. Past
7 ns the count wanders by +-9 MHz from window to window while vtune holds
within 0.1 mV: the 0.4 ns windows see the 1 GHz clock's disturbance of the
tank in different phases.

## 3 Choice

Bursts start at tstart = 6 ns (stimulus.inc), where the string DAC's drift
is under 10 MHz, and f0 is counted over 60 periods (about one clock
period). The tune bench counts from 4 ns, 13 MHz (0.02%) above the settled
frequency, well inside its rows' margins.
