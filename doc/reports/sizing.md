# Sizing of the CSA

The sizes in `design/csa/params.tcl` were written by

    iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -evals 8000 -rounds 3 -extract 3

and the block was then built with `make` and judged with `signoff run signoff/csa.toml`. The figures below come from that run (extracted netlist) and from the sizer's record `build/size/csa/pick.txt`. This report was written by `scripts/sizing_report.tcl`.

## Pick

The grid point chosen is `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0`. The block measures 2476.2 um^2 with its guard rings, against 2399.3 um^2 for the first, hand-sized block (+3.2%). The last search judged 5773 candidates over a coarse grid of 10368 points, and 3 met every held row with its margin. Its sizing run took 462 s with its correction rounds.

| Device | Size |
|---|---|
| M1 | 12.00 / 1.00 um in 6 fingers, 5.00 uA |
| M3 | 6 units of 2.00 / 4.00 um, 6.00 uA |
| MB1 | 2.00 / 4.00 um |
| M4 | 2 units of 1.00 / 4.00 um, 1.00 uA |
| MC | 2 units of 10.00 / 20.00 um, in a row of their own |
| CF | 3.00 um side |
| supply | 9.43 uA from the formulas |

The row of least slack at each corner, as predicted:

| Corner | Binding row | Inside its tightened limit |
|---|---|---:|
| ff_hot | supply_current | 1.5% |
| ss_hot | charge_gain | 1.6% |
| tt | supply_current | 3.6% |
| ss_cold | charge_gain | 1.5% |
| ff_cold | charge_gain | 1.9% |

## Rows predicted against the extracted block

Each prediction is the sizer's model at the corner, times the extraction factor of the last sign-off run where the row has one (`specs/csa_extraction.txt`). Here the last search took the corrections of a round and the factors of sign-off pass 1, both of this same point, so each prediction meets the extracted figure by construction, and the models' own errors show in the rounds below. baseline_sigma has no factor, and its 40 samples differ between the two netlists.

| Row | Corner | Predicted | Extracted | Error |
|---|---|---:|---:|---:|
| area | all | 2476 | 2476 | -0.0% |
| enc_100f | ff_hot | 96.31 | 96.31 | +0.0% |
| enc_100f | ss_hot | 99.07 | 99.07 | -0.0% |
| enc_100f | tt | 88.57 | 88.57 | +0.0% |
| enc_100f | ss_cold | 77.44 | 77.44 | -0.0% |
| enc_100f | ff_cold | 72.05 | 72.05 | +0.0% |
| charge_gain | ff_hot | 57.67 | 57.67 | +0.0% |
| charge_gain | ss_hot | 41.44 | 41.44 | -0.0% |
| charge_gain | tt | 48.69 | 48.7 | -0.0% |
| charge_gain | ss_cold | 41.42 | 41.42 | +0.0% |
| charge_gain | ff_cold | 57.67 | 57.67 | +0.0% |
| rise_time | ff_hot | 24.53 | 24.53 | -0.0% |
| rise_time | ss_hot | 19.36 | 19.36 | -0.0% |
| rise_time | tt | 19.33 | 19.33 | +0.0% |
| rise_time | ss_cold | 14.84 | 14.84 | -0.0% |
| rise_time | ff_cold | 18.77 | 18.77 | -0.0% |
| rise_time_full_scale | ff_hot | 25.97 | 25.97 | -0.0% |
| rise_time_full_scale | ss_hot | 20.53 | 20.53 | +0.0% |
| rise_time_full_scale | tt | 20.62 | 20.62 | +0.0% |
| rise_time_full_scale | ss_cold | 16.12 | 16.12 | +0.0% |
| rise_time_full_scale | ff_cold | 20.13 | 20.13 | +0.0% |
| supply_current | ff_hot | 9.362 | 9.362 | +0.0% |
| supply_current | ss_hot | 9.106 | 9.106 | +0.0% |
| supply_current | tt | 9.158 | 9.158 | -0.0% |
| supply_current | ss_cold | 8.937 | 8.937 | +0.0% |
| supply_current | ff_cold | 9.242 | 9.242 | +0.0% |
| reset_decay | ff_hot | 5.262 | 5.262 | -0.0% |
| reset_decay | ss_hot | 8.756 | 8.756 | +0.0% |
| reset_decay | tt | 7.302 | 7.302 | +0.0% |
| reset_decay | ss_cold | 11.28 | 11.28 | +0.0% |
| reset_decay | ff_cold | 6.88 | 6.88 | +0.0% |
| enc_400f | ff_hot | 257.8 | 257.8 | +0.0% |
| enc_400f | ss_hot | 258.5 | 258.5 | -0.0% |
| enc_400f | tt | 234.9 | 234.9 | -0.0% |
| enc_400f | ss_cold | 204 | 204 | -0.0% |
| enc_400f | ff_cold | 197.2 | 197.2 | -0.0% |
| baseline_sigma | tt | 0.00459 | 0.004687 | -2.1% |

## Correction rounds

Each round simulated its pick with the project's benches on the schematic at the five corners and corrected every model by the bench over the model at that pick. The model column is the model with the corrections that the round started from.

- Round 1 simulated `M1_L=1 M1_NF=7 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20`; the search that followed picked a new point.
- Round 2 simulated `M1_L=1 M1_NF=7 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20`; the search that followed picked a new point.
- Round 3 simulated `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20`; the search that followed picked a point that a round had simulated, so the rounds stopped.

| Row | Corner | Round 1 model | Round 1 bench | Round 2 model | Round 2 bench | Round 3 model | Round 3 bench | Predicted | Extracted |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| enc_100f | ff_hot | 94.78 | 92.08 | 96.45 | 99.34 | 93.35 | 93.34 | 96.31 | 96.31 |
| enc_100f | ss_hot | 102 | 97.23 | 101.6 | 104.8 | 98.97 | 98.87 | 99.07 | 99.07 |
| enc_100f | tt | 87.63 | 84.24 | 88.73 | 91.56 | 85.8 | 85.75 | 88.57 | 88.57 |
| enc_100f | ss_cold | 78.17 | 74.77 | 79.49 | 82.33 | 76.59 | 76.47 | 77.44 | 77.44 |
| enc_100f | ff_cold | 72.56 | 70.29 | 74.84 | 77.31 | 71.77 | 71.69 | 72.05 | 72.05 |
| enc_400f | ff_hot | 257.4 | 251.6 | 267.8 | 275.5 | 258.9 | 258.9 | 257.8 | 257.8 |
| enc_400f | ss_hot | 270.7 | 257.5 | 272.6 | 281.5 | 265.5 | 265.5 | 258.5 | 258.5 |
| enc_400f | tt | 236.9 | 228.1 | 243.9 | 251.4 | 235.7 | 235.7 | 234.9 | 234.9 |
| enc_400f | ss_cold | 210.8 | 200.4 | 215.9 | 223.5 | 208.1 | 208 | 204 | 204 |
| enc_400f | ff_cold | 200.2 | 195.1 | 211 | 217.1 | 202.2 | 202.1 | 197.2 | 197.2 |
| charge_gain | ff_hot | 60.02 | 60.17 | 59.78 | 59.81 | 59.77 | 59.8 | 57.67 | 57.67 |
| charge_gain | ss_hot | 42.61 | 42.79 | 42.52 | 42.56 | 42.52 | 42.52 | 41.44 | 41.44 |
| charge_gain | tt | 50.33 | 50.51 | 50.19 | 50.24 | 50.18 | 50.2 | 48.69 | 48.7 |
| charge_gain | ss_cold | 42.59 | 42.76 | 42.5 | 42.58 | 42.49 | 42.49 | 41.42 | 41.42 |
| charge_gain | ff_cold | 59.97 | 60.21 | 59.82 | 59.89 | 59.81 | 59.83 | 57.67 | 57.67 |
| rise_time | ff_hot | 21.14 | 21.28 | 21.18 | 21.36 | 21.53 | 21.34 | 24.53 | 24.53 |
| rise_time | ss_hot | 17.23 | 16.27 | 16.21 | 16.45 | 16.53 | 16.45 | 19.36 | 19.36 |
| rise_time | tt | 16.85 | 16.36 | 16.29 | 16.55 | 16.65 | 16.54 | 19.33 | 19.33 |
| rise_time | ss_cold | 13.18 | 12.1 | 12.05 | 12.48 | 12.39 | 12.34 | 14.84 | 14.84 |
| rise_time | ff_cold | 16.06 | 16.01 | 15.94 | 16.2 | 16.33 | 16.2 | 18.77 | 18.77 |
| rise_time_full_scale | ff_hot | 22.59 | 22.53 | 22.43 | 22.6 | 22.72 | 22.6 | 25.97 | 25.97 |
| rise_time_full_scale | ss_hot | 18.3 | 17.35 | 17.28 | 17.51 | 17.57 | 17.52 | 20.53 | 20.53 |
| rise_time_full_scale | tt | 18.06 | 17.51 | 17.44 | 17.68 | 17.75 | 17.68 | 20.62 | 20.62 |
| rise_time_full_scale | ss_cold | 14.2 | 13.33 | 13.28 | 13.67 | 13.59 | 13.56 | 16.12 | 16.12 |
| rise_time_full_scale | ff_cold | 17.45 | 17.22 | 17.14 | 17.39 | 17.48 | 17.4 | 20.13 | 20.13 |
| supply_current | ff_hot | 9.315 | 9.231 | 9.231 | 9.231 | 9.349 | 9.357 | 9.362 | 9.362 |
| supply_current | ss_hot | 9.315 | 8.964 | 8.964 | 8.964 | 9.079 | 9.101 | 9.106 | 9.106 |
| supply_current | tt | 9.315 | 9.02 | 9.02 | 9.02 | 9.135 | 9.152 | 9.158 | 9.158 |
| supply_current | ss_cold | 9.315 | 8.79 | 8.79 | 8.79 | 8.902 | 8.931 | 8.937 | 8.937 |
| supply_current | ff_cold | 9.315 | 9.107 | 9.107 | 9.107 | 9.224 | 9.235 | 9.242 | 9.242 |
| reset_decay | ff_hot | 6.649 | 5.495 | 5.531 | 5.513 | 5.503 | 5.386 | 5.262 | 5.262 |
| reset_decay | ss_hot | 10.09 | 8.68 | 8.733 | 8.709 | 8.701 | 8.184 | 8.756 | 8.756 |
| reset_decay | tt | 6.993 | 7.652 | 7.701 | 7.673 | 7.662 | 7.285 | 7.302 | 7.302 |
| reset_decay | ss_cold | 7.007 | 11.6 | 11.67 | 11.62 | 11.61 | 10.56 | 11.28 | 11.28 |
| reset_decay | ff_cold | 4.552 | 7.564 | 7.613 | 7.575 | 7.563 | 7.276 | 6.88 | 6.88 |
| baseline_sigma | tt | 0.003938 | 0.00427 | 0.00427 | 0.00427 | 0.004567 | 0.00459 | 0.00459 | 0.004687 |

## Sign-off passes

- Pass 1 judged `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20` after extraction: it sized again because the factor of enc_100f at tt moved by +3.1%; the factor of enc_100f at ff_hot moved by +4.2%; the factor of enc_400f at tt moved by +2.8%; the factor of enc_400f at ff_hot moved by +3.5%; the factor of reset_decay at tt moved by -2.2%.
- Pass 2 judged `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20` after extraction: every held row was met and no extraction factor moved by more than 2%.

## Largest model error per row

| Row | Models as they are, against the bench (round 1) | Corrected models, against the bench (last round) | Prediction against the extracted block |
|---|---:|---:|---:|
| area | - | - | -0.0% |
| enc_100f | +4.9% | +0.2% | +0.0% |
| charge_gain | -0.4% | -0.0% | +0.0% |
| rise_time | +8.9% | +0.9% | -0.0% |
| rise_time_full_scale | +6.5% | +0.5% | -0.0% |
| supply_current | +6.0% | -0.3% | +0.0% |
| reset_decay | -39.8% | +10.0% | +0.0% |
| enc_400f | +5.1% | +0.1% | -0.0% |
| baseline_sigma | -7.8% | -0.5% | -2.1% |

## Area model against Magic

| Candidate | Model (um^2) | Magic (um^2) |
|---|---:|---:|
| M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 2476.2 | 2476.2 |
| M1_L=1 M1_NF=7 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 2534.2 | 2534.2 |
| M1_L=1 M1_NF=7 UNIT_L=4 M3_M=5 M4_M=2 MC=row:2:10:20 | 2534.2 | 2534.2 |

## Least area against the ENC target

`iss size csa -sweep-enc` searched the models with the committed corrections and extraction factors at each target, and `make plots` draws the curve with the hand-sized block and the pick as `build/plots/enc_area.png`. Only the pick's own point has been simulated and extracted. Every other area is a model figure. A curve stands at the target, which the sizer tightens by its 10% ENC margin, and each mark at the block's worst extracted ENC.

| Pad | ENC target (e-) | Least area (um^2) | Model ENC (e-) | Pick | Figures |
|---|---:|---:|---:|---|---|
| 100f | 100 | none | none |  | model only |
| 100f | 125 | 2360.2 | 111.5 | M1_L=1 M1_NF=4 UNIT_L=4 M3_M=5 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | model only |
| 100f | 150 | 1747.3 | 131.1 | M1_L=1 M1_NF=4 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 175 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 200 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 225 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 250 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 260 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 270 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 280 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 290 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 300 | 1738.8 | 139.5 | M1_L=1 M1_NF=3 UNIT_L=4 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 100 | none | none |  | model only |
| 400f | 125 | none | none |  | model only |
| 400f | 150 | none | none |  | model only |
| 400f | 175 | none | none |  | model only |
| 400f | 200 | none | none |  | model only |
| 400f | 225 | none | none |  | model only |
| 400f | 250 | none | none |  | model only |
| 400f | 260 | 2956.6 | 233.9 | M1_L=1 M1_NF=16 UNIT_L=8 M3_M=5 M4_M=2 MC=sink:1:4 CF_SIDE=3.0 | model only |
| 400f | 270 | 2956.6 | 240.8 | M1_L=1 M1_NF=10 UNIT_L=8 M3_M=5 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 280 | 2534.2 | 250.8 | M1_L=1 M1_NF=7 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | model only |
| 400f | 290 | 2476.2 | 258.5 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | the pick, simulated and extracted |
| 400f | 300 | 2476.2 | 258.5 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | the pick, simulated and extracted |
