# Sizing of the CSA

The sizes in `design/csa/params.tcl` were written by

    iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -evals 8000

and the block was then built with `make` and judged with `signoff run signoff/csa.toml`. The figures below come from that run (extracted netlist) and from the sizer's record `build/size/csa/pick.txt`. This report was written by `scripts/sizing_report.tcl`.

## Pick

The grid point chosen is `M1_L=1 M1_NF=7 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=2.99`. The block measures 2533.2 um^2 with its guard rings, against 2399.3 um^2 for the first, hand-sized block (+5.6%). The search judged 6259 candidates over a coarse grid of 10368 points in 32.161 s, and 2 met every held row with its margin.

| Device | Size |
|---|---|
| M1 | 14.00 / 1.00 um in 7 fingers, 5.00 uA |
| M3 | 6 units of 2.00 / 4.00 um, 6.00 uA |
| MB1 | 2.00 / 4.00 um |
| M4 | 2 units of 1.00 / 4.00 um, 1.00 uA |
| MC | 2 units of 10.00 / 20.00 um, in a row of their own |
| CF | 2.99 um side |
| supply | 9.32 uA from the formulas |

The row of least slack at each corner, as predicted:

| Corner | Binding row | Inside its tightened limit |
|---|---|---:|
| ff_hot | charge_gain | 1.9% |
| ss_hot | charge_gain | 1.5% |
| tt | supply_current | 1.9% |
| ss_cold | charge_gain | 1.6% |
| ff_cold | charge_gain | 1.9% |

## Rows predicted against the extracted block

Each prediction is the sizer's model at the corner, times the extraction factor of the last sign-off run where the row has one (`specs/csa_extraction.txt`).

| Row | Corner | Predicted | Extracted | Error |
|---|---|---:|---:|---:|
| area | all | 2533 | 2533 | -0.0% |
| enc_100f | ff_hot | 94.94 | 91.52 | +3.7% |
| enc_100f | ss_hot | 103.4 | 97.92 | +5.6% |
| enc_100f | tt | 88.8 | 87.46 | +1.5% |
| enc_100f | ss_cold | 81.59 | 77.69 | +5.0% |
| enc_100f | ff_cold | 75.83 | 70.99 | +6.8% |
| charge_gain | ff_hot | 57.68 | 57.9 | -0.4% |
| charge_gain | ss_hot | 41.42 | 41.65 | -0.6% |
| charge_gain | tt | 48.69 | 48.95 | -0.5% |
| charge_gain | ss_cold | 41.44 | 41.64 | -0.5% |
| charge_gain | ff_cold | 57.7 | 57.97 | -0.5% |
| rise_time | ff_hot | 25.11 | 24.69 | +1.7% |
| rise_time | ss_hot | 21.07 | 19.35 | +8.9% |
| rise_time | tt | 20.39 | 19.31 | +5.6% |
| rise_time | ss_cold | 16.4 | 14.7 | +11.6% |
| rise_time | ff_cold | 19.17 | 18.72 | +2.4% |
| rise_time_full_scale | ff_hot | 26.64 | 26.11 | +2.1% |
| rise_time_full_scale | ss_hot | 22.09 | 20.51 | +7.7% |
| rise_time_full_scale | tt | 21.62 | 20.59 | +5.0% |
| rise_time_full_scale | ss_cold | 17.3 | 15.97 | +8.3% |
| rise_time_full_scale | ff_cold | 20.64 | 20.07 | +2.9% |
| supply_current | ff_hot | 9.317 | 9.235 | +0.9% |
| supply_current | ss_hot | 9.316 | 8.968 | +3.9% |
| supply_current | tt | 9.317 | 9.024 | +3.3% |
| supply_current | ss_cold | 9.317 | 8.794 | +6.0% |
| supply_current | ff_cold | 9.319 | 9.113 | +2.3% |
| reset_decay | ff_hot | 6.734 | 5.45 | +23.6% |
| reset_decay | ss_hot | 11.19 | 9.4 | +19.1% |
| reset_decay | tt | 7.299 | 7.679 | -4.9% |
| reset_decay | ss_cold | 7.43 | 12.31 | -39.6% |
| reset_decay | ff_cold | 4.303 | 7.131 | -39.7% |
| enc_400f | ff_hot | 249.9 | 243.1 | +2.8% |
| enc_400f | ss_hot | 264.8 | 250.9 | +5.5% |
| enc_400f | tt | 231.6 | 227.7 | +1.7% |
| enc_400f | ss_cold | 210.9 | 200.4 | +5.3% |
| enc_400f | ff_cold | 200.5 | 190.6 | +5.2% |
| baseline_sigma | tt | 0.003938 | 0.003747 | +5.1% |

| Row | Largest model error |
|---|---:|
| area | -0.0% |
| enc_100f | +6.8% |
| charge_gain | -0.6% |
| rise_time | +11.6% |
| rise_time_full_scale | +8.3% |
| supply_current | +6.0% |
| reset_decay | -39.7% |
| enc_400f | +5.5% |
| baseline_sigma | +5.1% |

## Area model against Magic

| Candidate | Model (um^2) | Magic (um^2) |
|---|---:|---:|
| M1_L=1 M1_NF=7 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 2533.2 | 2533.2 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 2591.1 | 2591.1 |
