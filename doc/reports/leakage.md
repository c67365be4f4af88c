# Sensor leakage into the CSA

This report holds the shift of the output baseline and the gain and rise time of a 1 fC pulse when sensor leakage flows into `in`, at the five corners of the specification, for the stretch row leakage_baseline_shift and the datasheet. Finding R4 of the design review expects the block to fail above about 0.1 nA.

## How it was run

The figures come from commit 2ce79cc, the extracted layout, and these two commands:

    signoff sim signoff/csa.toml pulse leak --at ileak=10p,100p,1n,10n,50n
    signoff sim signoff/csa.toml pulse leak --at ileak=20p,50p

The second one brackets the edge between 10 pA and 100 pA. `leak` prints `shift_mv`, the magnitude of the move of `out` between the operating point without and with the leakage. `pulse` prints `gain_mv_fc` and `rise_ns` with the leakage flowing. The limits are those of the specification: a gain of 40 to 60 mV/fC, a rise time of at most 40 ns, and a shift of at most 50 mV (stretch, at 50 nA).

## Figures

| Leakage | Corner | Shift (mV) | Gain (mV/fC) | Rise (ns) |
|---|---|---|---|---|
| 10 pA | tt | 3.03 | 48.56 | 22.68 |
| 10 pA | ss_cold | 5.37 | 41.29 | 16.75 |
| 10 pA | ss_hot | 1.88 | 41.33 | 22.89 |
| 10 pA | ff_cold | 0.89 | 57.54 | 21.68 |
| 10 pA | ff_hot | 2.29 | 57.44 | 29.51 |
| 20 pA | tt | 8.72 | 48.49 | 22.67 |
| 20 pA | ss_cold | 11.42 | 41.27 | 16.75 |
| 20 pA | ss_hot | 8.16 | 41.26 | 22.85 |
| 20 pA | ff_cold | 3.76 | 57.52 | 21.71 |
| 20 pA | ff_hot | 4.75 | 57.42 | 29.53 |
| 50 pA | tt | 22.74 | 48.43 | 22.71 |
| 50 pA | ss_cold | 85.20 | 41.20 | 16.76 |
| 50 pA | ss_hot | 24.59 | 41.17 | 22.84 |
| 50 pA | ff_cold | 19.00 | 57.47 | 21.77 |
| 50 pA | ff_hot | 16.21 | 57.35 | 29.61 |
| 100 pA | tt | 477.4 | 48.32 | 22.85 |
| 100 pA | ss_cold | 1670 | no figure | no figure |
| 100 pA | ss_hot | 494.8 | 41.04 | 22.97 |
| 100 pA | ff_cold | 775.7 | 57.31 | 21.95 |
| 100 pA | ff_hot | 40.00 | 57.28 | 29.79 |
| 1 nA | tt | 2219 | 3.51 | 9.59 |
| 1 nA | ss_cold | 1769 | 2.68 | 7.90 |
| 1 nA | ss_hot | 1963 | 3.16 | 10.91 |
| 1 nA | ff_cold | 2456 | 3.91 | 8.11 |
| 1 nA | ff_hot | 2650 | 4.42 | 11.18 |
| 10 nA | tt | 2245 | 0.99 | 0.80 |
| 10 nA | ss_cold | 1786 | 1.04 | 0.80 |
| 10 nA | ss_hot | 1991 | 1.10 | 0.80 |
| 10 nA | ff_cold | 2479 | 0.86 | 0.79 |
| 10 nA | ff_hot | 2687 | 0.92 | 0.80 |
| 50 nA | tt | 2249 | 1.03 | 0.80 |
| 50 nA | ss_cold | 1788 | 1.08 | 0.81 |
| 50 nA | ss_hot | 1995 | 1.13 | 0.81 |
| 50 nA | ff_cold | 2483 | 0.92 | 0.80 |
| 50 nA | ff_hot | 2693 | 0.96 | 0.80 |

At 100 pA and ss_cold the pulse bench stops with "the output step has not peaked within the transient": `out` sits about 0.13 V above `vss`, and the step clips there. From 1 nA on, `out` lies within 70 mV of `vss` at every corner, and the figures of 1 to 4 mV/fC and under 12 ns are those of a railed output that the charge only nudges.

## Conclusion

- Gain and rise time hold at every corner up to 50 pA, the largest leakage of both sweeps at which they do. In the plan's sweep of 10 pA to 50 nA alone, that is 10 pA. At 100 pA they still hold at four corners, but ss_cold fails.
- The baseline moves by at most 11.4 mV up to 20 pA, and by 85 mV at 50 pA and ss_cold. The shift grows faster than the leakage: at tt it is 3.0 mV at 10 pA and 22.7 mV at 50 pA.
- At 50 nA the shift is 1.79 to 2.69 V against the 50 mV of the stretch row, which stays unmet as finding R4 expects: MF carries no more DC current than its replica current, about 0.1 nA, so `in` rises until M1 starves and `out` falls to `vss`. A slow loop that drives the gate of MF from the baseline is the fix that the plan names for after the first release.
