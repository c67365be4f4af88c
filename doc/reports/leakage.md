# Sensor leakage into the CSA

This report holds the shift of the output baseline and the gain, rise time and reset decay of a 1 fC pulse when sensor leakage flows into or out of `in`, at the five corners of the specification, for the stretch row leakage_baseline_shift and the datasheet. The block has no compensation yet. MF carries no more DC current than its replica current of about 0.1 nA, so leakage into `in` above that raises `in` until M1 starves and `out` falls towards `vss` (finding R4 of the design review).

## How it was run

The figures come from commit 0ac2df4 (the compact floor plan, 2108.8 um^2), the extracted layout, and this command, which wrote `doc/reports/leak_sweep.csv`:

    tclsh scripts/leak_sweep.tcl

It ran 240 runs in 57 minutes. The limits are those of the rows: a shift of at most 50 mV (stretch), a gain of 40 to 60 mV/fC, a rise time of at most 40 ns and a reset decay of 3 to 30 us. "none" is a run that stopped without its figure.

## Figures

| Leakage | Largest shift (mV), corner | Gain (mV/fC) | Rise (ns) | Decay (us) | Holds at every corner |
|---|---|---|---|---|---|
| 10 pA | 5.09, ss_cold | 41.39 to 57.64 | 15.09 to 25.30 | 6.00 to 16.30 | yes |
| 100 pA | 1587, ss_cold | none at ss_cold, else 41.17 to 57.65 | 19.47 to 25.47 | none at four corners | no |
| 1 nA to 100 nA | 1747 to 2668, ff_hot | 0.77 to 5.14 | 0.80 to 11.72 | under 7.6 | no |
| -10 pA | 3.81, ss_hot | 41.33 to 57.53 | 15.11 to 25.27 | 5.29 to 12.15 | yes |
| -100 pA | 22.22, ss_hot | 40.79 to 57.16 | 15.09 to 25.17 | 3.65 to 5.78 | yes |
| -1 nA | 88.97, ss_hot | 40.69 to 55.91 | 14.65 to 23.23 | 0.84 to 1.33 | no |
| -10 nA to -100 nA | 126 to 297, ss_hot | 27.51 to 49.80 | 8.59 to 18.51 | under 0.18 | no |

## Conclusion

- Into `in`, the block tolerates 10 pA. At 100 pA `out` sits 31 to 95 mV low at four corners and reaches the rail at ss_cold, and the reset no longer returns within 40 us. From 1 nA on, `out` lies at the rail at every corner.
- Out of `in`, it tolerates 100 pA: MF carries the current with `out` above `in`, which shortens the reset decay (3.65 us at ff_hot, against the 3 us floor). At 1 nA the decay falls to about 1 us and the shift reaches 61 to 89 mV.
- The return from 25000 e- with 10 pA flowing takes 14.8 to 32.6 us out of `in` and 16.9 to 26.2 us into it, and at ss_cold into `in` it did not return to 37% within 40 us.
- At 50 nA the shift is 1.77 to 2.67 V against the 50 mV of the stretch row, which stays unmet until a sink beside MF carries the leakage.
