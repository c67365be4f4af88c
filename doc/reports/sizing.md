# Sizing of the CSA

The sizes in `design/csa/params.tcl` were written by

    iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -evals 8000 -rounds 3 -extract 3

and the block was then built with `make` and judged with `signoff run signoff/csa.toml`. The figures below come from that run (extracted netlist) and from the sizer's record `build/size/csa/pick.txt`. This report was written by `scripts/sizing_report.tcl`.

## Pick

The grid point chosen is `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0`. The block measures 2980.5 um^2 with its guard rings, against 2399.3 um^2 for the first, hand-sized block (+24.2%). The last search judged 1215 candidates over a coarse grid of 2592 points, and 3 met every held row with its margin. Its sizing run took 947 s with its correction rounds.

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
| ss_cold | charge_gain | 1.6% |
| ff_cold | charge_gain | 2.0% |

## Rows predicted against the extracted block

Each prediction is the sizer's model at the corner, times the extraction factor of the last sign-off run where the row has one (`specs/csa_extraction.txt`). Here the last search took the corrections of a round and the factors of sign-off pass 3, both of this same point, so each prediction meets the extracted figure by construction, and the models' own errors show in the rounds below. baseline_sigma has no factor, and its 40 samples differ between the two netlists.

| Row | Corner | Predicted | Extracted | Error |
|---|---|---:|---:|---:|
| area | all | 2980 | 2980 | +0.0% |
| enc_100f | ff_hot | 96.98 | 96.97 | +0.0% |
| enc_100f | ss_hot | 102.7 | 102.7 | -0.0% |
| enc_100f | tt | 86.42 | 86.42 | +0.0% |
| enc_100f | ss_cold | 77.91 | 77.91 | +0.0% |
| enc_100f | ff_cold | 72.49 | 72.49 | +0.0% |
| charge_gain | ff_hot | 57.65 | 57.65 | +0.0% |
| charge_gain | ss_hot | 41.47 | 41.47 | -0.0% |
| charge_gain | tt | 48.69 | 48.69 | -0.0% |
| charge_gain | ss_cold | 41.45 | 41.45 | -0.0% |
| charge_gain | ff_cold | 57.64 | 57.64 | +0.0% |
| rise_time | ff_hot | 24.39 | 24.39 | -0.0% |
| rise_time | ss_hot | 19.08 | 19.08 | -0.0% |
| rise_time | tt | 19.16 | 19.17 | -0.0% |
| rise_time | ss_cold | 14.8 | 14.8 | -0.0% |
| rise_time | ff_cold | 18.73 | 18.73 | -0.0% |
| rise_time_full_scale | ff_hot | 25.96 | 25.96 | +0.0% |
| rise_time_full_scale | ss_hot | 20.39 | 20.39 | -0.0% |
| rise_time_full_scale | tt | 20.6 | 20.6 | -0.0% |
| rise_time_full_scale | ss_cold | 16.17 | 16.17 | -0.0% |
| rise_time_full_scale | ff_cold | 20.22 | 20.22 | +0.0% |
| supply_current | ff_hot | 9.359 | 9.359 | -0.0% |
| supply_current | ss_hot | 9.103 | 9.104 | -0.0% |
| supply_current | tt | 9.155 | 9.155 | -0.0% |
| supply_current | ss_cold | 8.933 | 8.933 | -0.0% |
| supply_current | ff_cold | 9.239 | 9.239 | -0.0% |
| reset_decay | ff_hot | 5.288 | 5.288 | -0.0% |
| reset_decay | ss_hot | 8.706 | 8.706 | +0.0% |
| reset_decay | tt | 7.378 | 7.378 | -0.0% |
| reset_decay | ss_cold | 11.21 | 11.21 | +0.0% |
| reset_decay | ff_cold | 6.814 | 6.814 | -0.0% |
| enc_400f | ff_hot | 258.1 | 258.1 | +0.0% |
| enc_400f | ss_hot | 264.7 | 264.7 | -0.0% |
| enc_400f | tt | 229.4 | 229.4 | -0.0% |
| enc_400f | ss_cold | 204.2 | 204.2 | +0.0% |
| enc_400f | ff_cold | 197.3 | 197.3 | +0.0% |
| baseline_sigma | tt | 0.00459 | 0.004379 | +4.8% |

## Correction rounds

Each round simulated its pick with the project's benches on the schematic at the five corners and corrected every model by the bench over the model at that pick. The model column is the model with the corrections that the round started from.

- Round 1 simulated `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20`; the search that followed picked a new point.
- Round 2 simulated `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20`; the search that followed picked a point that a round had simulated, so the rounds stopped.

| Row | Corner | Round 1 model | Round 1 bench | Round 2 model | Round 2 bench | Predicted | Extracted |
|---|---|---:|---:|---:|---:|---:|---:|
| enc_100f | ff_hot | 94.12 | 91.47 | 93.39 | 93.34 | 96.98 | 96.97 |
| enc_100f | ss_hot | 101.1 | 96.35 | 98.97 | 98.87 | 102.7 | 102.7 |
| enc_100f | tt | 86.72 | 83.4 | 85.84 | 85.75 | 86.42 | 86.42 |
| enc_100f | ss_cold | 76.96 | 73.73 | 76.71 | 76.47 | 77.91 | 77.91 |
| enc_100f | ff_cold | 71.63 | 69.47 | 71.86 | 71.69 | 72.49 | 72.49 |
| enc_400f | ff_hot | 252 | 246.3 | 258.9 | 258.9 | 258.1 | 258.1 |
| enc_400f | ss_hot | 264.6 | 251.6 | 265.3 | 265.5 | 264.7 | 264.7 |
| enc_400f | tt | 231.3 | 222.6 | 235.6 | 235.7 | 229.4 | 229.4 |
| enc_400f | ss_cold | 204.8 | 194.8 | 208.1 | 208 | 204.2 | 204.2 |
| enc_400f | ff_cold | 194.8 | 190 | 202.3 | 202.1 | 197.3 | 197.3 |
| charge_gain | ff_hot | 60.02 | 60.15 | 59.74 | 59.8 | 57.65 | 57.65 |
| charge_gain | ss_hot | 42.61 | 42.78 | 42.51 | 42.52 | 41.47 | 41.47 |
| charge_gain | tt | 50.34 | 50.5 | 50.17 | 50.2 | 48.69 | 48.69 |
| charge_gain | ss_cold | 42.6 | 42.75 | 42.48 | 42.49 | 41.45 | 41.45 |
| charge_gain | ff_cold | 59.98 | 60.2 | 59.78 | 59.83 | 57.64 | 57.64 |
| rise_time | ff_hot | 20.96 | 21.32 | 21.76 | 21.34 | 24.39 | 24.39 |
| rise_time | ss_hot | 17.03 | 16.24 | 16.69 | 16.45 | 19.08 | 19.08 |
| rise_time | tt | 16.63 | 16.31 | 16.82 | 16.54 | 19.16 | 19.17 |
| rise_time | ss_cold | 12.93 | 11.97 | 12.5 | 12.34 | 14.8 | 14.8 |
| rise_time | ff_cold | 15.81 | 15.92 | 16.5 | 16.2 | 18.73 | 18.73 |
| rise_time_full_scale | ff_hot | 22.46 | 22.56 | 22.89 | 22.6 | 25.96 | 25.96 |
| rise_time_full_scale | ss_hot | 18.14 | 17.3 | 17.67 | 17.52 | 20.39 | 20.39 |
| rise_time_full_scale | tt | 17.88 | 17.44 | 17.86 | 17.68 | 20.6 | 20.6 |
| rise_time_full_scale | ss_cold | 13.99 | 13.19 | 13.65 | 13.56 | 16.17 | 16.17 |
| rise_time_full_scale | ff_cold | 17.25 | 17.12 | 17.58 | 17.4 | 20.22 | 20.22 |
| supply_current | ff_hot | 9.226 | 9.136 | 9.343 | 9.357 | 9.359 | 9.359 |
| supply_current | ss_hot | 9.226 | 8.862 | 9.062 | 9.101 | 9.103 | 9.104 |
| supply_current | tt | 9.226 | 8.92 | 9.121 | 9.152 | 9.155 | 9.155 |
| supply_current | ss_cold | 9.226 | 8.684 | 8.88 | 8.931 | 8.933 | 8.933 |
| supply_current | ff_cold | 9.226 | 9.011 | 9.215 | 9.235 | 9.239 | 9.239 |
| reset_decay | ff_hot | 6.673 | 5.605 | 5.593 | 5.386 | 5.288 | 5.288 |
| reset_decay | ss_hot | 10.12 | 9.207 | 9.206 | 8.184 | 8.706 | 8.706 |
| reset_decay | tt | 7.018 | 8.029 | 8.01 | 7.285 | 7.378 | 7.378 |
| reset_decay | ss_cold | 7.031 | 12.69 | 12.67 | 10.56 | 11.21 | 11.21 |
| reset_decay | ff_cold | 4.574 | 7.823 | 7.785 | 7.276 | 6.814 | 6.814 |
| baseline_sigma | tt | 0.003721 | 0.00402 | 0.00455 | 0.00459 | 0.00459 | 0.004379 |

## Sign-off passes

- Pass 1 judged `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20` after extraction: it sized again because the factor of rise_time at tt moved by -2.0%; the factor of rise_time at ss_hot moved by -2.1%; the factor of rise_time at ff_hot moved by -2.0%; the factor of enc_100f at ss_hot moved by -3.4%; the factor of enc_100f at ff_hot moved by -4.7%; the factor of enc_400f at ss_hot moved by -2.3%; the factor of enc_400f at ff_hot moved by -3.1%; the factor of reset_decay at ss_cold moved by -2.7%; the factor of reset_decay at ss_hot moved by -4.0%; the coupling moved by +2.8%.
- Pass 2 judged `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20` after extraction: it sized again because the factor of rise_time at tt moved by +2.0%; the factor of rise_time at ss_hot moved by +2.1%; the factor of rise_time at ff_cold moved by +2.0%; the factor of rise_time at ff_hot moved by +2.0%; the factor of enc_100f at ss_hot moved by +3.5%; the factor of enc_100f at ff_hot moved by +5.0%; the factor of enc_400f at ss_hot moved by +2.3%; the factor of enc_400f at ff_hot moved by +3.2%; the factor of reset_decay at ss_cold moved by +2.8%; the factor of reset_decay at ss_hot moved by +4.2%; the coupling moved by -2.7%.
- Pass 3 judged `M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20` after extraction: it sized again because the factor of rise_time at tt moved by -2.0%; the factor of rise_time at ss_hot moved by -2.0%; the factor of rise_time at ff_hot moved by -2.0%; the factor of reset_decay at ss_cold moved by -2.7%; the factor of reset_decay at ss_hot moved by -2.4%; the coupling moved by +2.8%.

The search after pass 3 picked that pass's point again under its own factors, so the run stopped there. The extracted figures of every judged point are kept in `specs/csa_signed.txt`, and the search holds a point that it has judged to them as well as to its models.

## Largest model error per row

| Row | Models as they are, against the bench (round 1) | Corrected models, against the bench (last round) | Prediction against the extracted block |
|---|---:|---:|---:|
| area | - | - | +0.0% |
| enc_100f | +4.9% | +0.3% | +0.0% |
| charge_gain | -0.4% | -0.1% | -0.0% |
| rise_time | +8.0% | +2.0% | -0.0% |
| rise_time_full_scale | +6.1% | +1.3% | +0.0% |
| supply_current | +6.2% | -0.6% | -0.0% |
| reset_decay | -44.6% | +20.0% | -0.0% |
| enc_400f | +5.2% | +0.1% | +0.0% |
| baseline_sigma | -7.4% | -0.9% | +4.8% |

## Area model against Magic

| Candidate | Model (um^2) | Magic (um^2) |
|---|---:|---:|
| M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 2980.5 | 2980.5 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:10:20 | 3065.5 | 3065.5 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 3065.5 | 3065.5 |

## Least area against the ENC target

`iss size csa -sweep-enc` searched the models with the committed corrections and extraction factors at each target, and `make plots` draws the curve with the hand-sized block and the pick as `build/plots/enc_area.png`. Only the pick's own point has been simulated and extracted. Every other area is a model figure. A curve stands at the target, which the sizer tightens by its 10% ENC margin, and each mark at the block's worst extracted ENC.

| Pad | ENC target (e-) | Least area (um^2) | Model ENC (e-) | Pick | Figures |
|---|---:|---:|---:|---|---|
| 100f | 100 | 4719.8 | 90.0 | M1_L=1 M1_NF=6 UNIT_L=8 M3_M=6 M4_M=2 MC=row:2:5:20 CF_SIDE=3.0 | model only |
| 100f | 125 | 2657.4 | 107.2 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20 CF_SIDE=3.0 | model only |
| 100f | 150 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 175 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 200 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 225 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 250 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 260 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 270 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 280 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 290 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 300 | 2226.5 | 124.4 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 100 | none | none |  | model only |
| 400f | 125 | none | none |  | model only |
| 400f | 150 | none | none |  | model only |
| 400f | 175 | none | none |  | model only |
| 400f | 200 | none | none |  | model only |
| 400f | 225 | none | none |  | model only |
| 400f | 250 | 4719.8 | 222.6 | M1_L=1 M1_NF=8 UNIT_L=8 M3_M=6 M4_M=2 MC=row:1:5:20 CF_SIDE=3.0 | model only |
| 400f | 260 | 3972.6 | 230.1 | M1_L=1 M1_NF=8 UNIT_L=8 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 270 | 3972.6 | 242.2 | M1_L=1 M1_NF=6 UNIT_L=8 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 280 | 3065.5 | 251.0 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | model only |
| 400f | 290 | 3065.5 | 251.0 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | model only |
| 400f | 300 | 2980.5 | 264.6 | M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | the pick, simulated and extracted |
