# Sizing of the CSA

The sizes in `design/csa/params.tcl` were written by

    iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area -evals 8000 -rounds 3 -extract 3

and the block was then built with `make` and judged with `signoff run signoff/csa.toml`. The figures below come from that run (extracted netlist) and from the sizer's record `build/size/csa/pick.txt`. This report was written by `scripts/sizing_report.tcl`.

## Pick

The grid point chosen is `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20 CF_SIDE=3.0`. The block measures 2108.8 um^2 with its guard rings, against 2399.3 um^2 for the first, hand-sized block (-12.1%) and 2980.5 um^2 for the common-centroid floor plan before its placement was searched (-29.2%). The last search judged 3756 candidates over a coarse grid of 3744 points, and 38 met every held row with its margin. Its sizing run took 618 s with its correction rounds.

| Device | Size |
|---|---|
| M1 | 16.00 / 1.00 um in 8 fingers, 5.00 uA |
| M3 | 6 units of 2.00 / 4.00 um, 6.00 uA |
| MB1 | 2.00 / 4.00 um |
| M4 | 2 units of 1.00 / 4.00 um, 1.00 uA |
| MC | 2 units of 5.00 / 20.00 um, in rows of their own |
| CF | 3.00 um side |
| supply | 9.23 uA from the formulas |
| placement | rows of 48 um, nothing folded, blocks tallest first |

The row of least slack at each corner, as predicted:

| Corner | Binding row | Inside its tightened limit |
|---|---|---:|
| ff_hot | enc_400f | 1.1% |
| ss_hot | enc_400f | 1.1% |
| tt | supply_current | 6.1% |
| ss_cold | charge_gain | 1.5% |
| ff_cold | charge_gain | 2.0% |

## Where the area goes

The floor plan of these sizes splits its box as below. A device counts by its contacts and gate, the channels run across the rows' width, and the rings take everything outside the rows and channels. The largest part is the routing channels, against the project's goal of 1200 um^2.

| Part | Area (um^2) | Share |
|---|---:|---:|
| Devices, MC and CF included | 699.6 | 33.2% |
|   of which MC and its MIMs | 227.6 | 10.8% |
|   of which CF | 16.5 | 0.8% |
| Dummies | 49.0 | 2.3% |
| Guard rings, their spacing and the hvi margin | 415.9 | 19.7% |
| Routing channels | 761.5 | 36.1% |
| Empty space | 182.8 | 8.7% |
| Box | 2108.8 | 100% |

## Reference filter

The filter of the reference noise takes one of two forms here: MOS capacitor units in rows of their own or in the leftover of the rows, each with or without a MIM stacked within its gate. A series device into the gate of M3 is not in the grid, since no bench has shown one that filters at every corner (design review, row S4). Each form that a sign-off pass judged has the noise bench at the five corners after extraction, at 400 fF, where the filter matters most, against the stretch row's 300 e- tightened by the sizer's 10% margin:

| Point | MC | enc_400f at tt, ss_cold, ss_hot, ff_cold, ff_hot (e-) | Worst against 270 e- |
|---|---|---|---:|
| `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:5:20:mim` | row:1:5:20:mim | 249.1, 216.0, 269.7, 217.0, 274.7 | 274.7, past |
| `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20` | row:2:5:20 | 238.0, 213.0, 267.1, 205.4, 267.1 | 267.1, within |

## Rows predicted against the extracted block

Each prediction is the sizer's model at the corner, times the extraction factor of the last sign-off run where the row has one (`specs/csa_extraction.txt`). Here the last search took the corrections of a round and the factors of sign-off pass 2, both of this same point, so each prediction meets the extracted figure by construction, and the models' own errors show in the rounds below. baseline_sigma has no factor, and its 40 samples differ between the two netlists.

| Row | Corner | Predicted | Extracted | Error |
|---|---|---:|---:|---:|
| enc_100f | ff_hot | 103 | 103 | -0.0% |
| enc_100f | ss_hot | 105.2 | 105.2 | -0.0% |
| enc_100f | tt | 91.8 | 91.8 | -0.0% |
| enc_100f | ss_cold | 83.34 | 83.34 | -0.0% |
| enc_100f | ff_cold | 77.51 | 77.51 | +0.0% |
| charge_gain | ff_hot | 57.51 | 57.51 | +0.0% |
| charge_gain | ss_hot | 41.39 | 41.39 | -0.0% |
| charge_gain | tt | 48.63 | 48.63 | -0.0% |
| charge_gain | ss_cold | 41.41 | 41.41 | -0.0% |
| charge_gain | ff_cold | 57.61 | 57.61 | +0.0% |
| rise_time | ff_hot | 25.29 | 25.29 | -0.0% |
| rise_time | ss_hot | 19.52 | 19.52 | +0.0% |
| rise_time | tt | 19.64 | 19.64 | -0.0% |
| rise_time | ss_cold | 15.1 | 15.1 | -0.0% |
| rise_time | ff_cold | 19.23 | 19.23 | +0.0% |
| rise_time_full_scale | ff_hot | 26.97 | 26.97 | -0.0% |
| rise_time_full_scale | ss_hot | 20.81 | 20.81 | -0.0% |
| rise_time_full_scale | tt | 21.12 | 21.12 | -0.0% |
| rise_time_full_scale | ss_cold | 16.44 | 16.44 | -0.0% |
| rise_time_full_scale | ff_cold | 20.84 | 20.84 | +0.0% |
| supply_current | ff_hot | 9.14 | 9.14 | -0.0% |
| supply_current | ss_hot | 8.865 | 8.865 | +0.0% |
| supply_current | tt | 8.924 | 8.924 | -0.0% |
| supply_current | ss_cold | 8.688 | 8.688 | +0.0% |
| supply_current | ff_cold | 9.017 | 9.017 | -0.0% |
| reset_decay | ff_hot | 5.662 | 5.661 | +0.0% |
| reset_decay | ss_hot | 10.1 | 10.1 | -0.0% |
| reset_decay | tt | 8.367 | 8.366 | +0.0% |
| reset_decay | ss_cold | 13.89 | 13.89 | -0.0% |
| reset_decay | ff_cold | 7.493 | 7.493 | -0.0% |
| enc_400f | ff_hot | 267.1 | 267.1 | -0.0% |
| enc_400f | ss_hot | 267.1 | 267.1 | +0.0% |
| enc_400f | tt | 238 | 238 | -0.0% |
| enc_400f | ss_cold | 213 | 213 | +0.0% |
| enc_400f | ff_cold | 205.4 | 205.4 | +0.0% |
| baseline_sigma | tt | 0.00402 | 0.003727 | +7.9% |
| area | all | 2109 | 2109 | +0.0% |

## Correction rounds

Each round simulated its pick with the project's benches on the schematic at the five corners and corrected every model by the bench over the model at that pick. The model column is the model with the corrections that the round started from.

- Round 1 simulated `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20:mim`; the search that followed picked a new point.
- Round 2 simulated `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20`; the search that followed picked a point that a round had simulated, so the rounds stopped.

| Row | Corner | Round 1 model | Round 1 bench | Round 2 model | Round 2 bench | Predicted | Extracted |
|---|---|---:|---:|---:|---:|---:|---:|
| enc_100f | ff_hot | 96.31 | 93.4 | 96.83 | 98.77 | 103 | 103 |
| enc_100f | ss_hot | 102.6 | 97.22 | 101.3 | 103.8 | 105.2 | 105.2 |
| enc_100f | tt | 88.6 | 84.85 | 88.6 | 90.7 | 91.8 | 91.8 |
| enc_100f | ss_cold | 78.57 | 74.73 | 78.86 | 81.22 | 83.34 | 83.34 |
| enc_100f | ff_cold | 73.97 | 71.48 | 74.85 | 76.47 | 77.51 | 77.51 |
| enc_400f | ff_hot | 260.1 | 252.8 | 264.7 | 269.7 | 267.1 | 267.1 |
| enc_400f | ss_hot | 269.8 | 254.4 | 268.1 | 275.1 | 267.1 | 267.1 |
| enc_400f | tt | 237.9 | 227.3 | 239.9 | 245.3 | 238 | 238 |
| enc_400f | ss_cold | 210.2 | 197.9 | 210.9 | 217.1 | 213 | 213 |
| enc_400f | ff_cold | 202.9 | 196.3 | 207.4 | 211.3 | 205.4 | 205.4 |
| charge_gain | ff_hot | 60.02 | 60.15 | 59.77 | 59.79 | 57.51 | 57.51 |
| charge_gain | ss_hot | 42.61 | 42.78 | 42.52 | 42.55 | 41.39 | 41.39 |
| charge_gain | tt | 50.34 | 50.51 | 50.19 | 50.23 | 48.63 | 48.63 |
| charge_gain | ss_cold | 42.6 | 42.76 | 42.5 | 42.58 | 41.41 | 41.41 |
| charge_gain | ff_cold | 59.98 | 60.22 | 59.83 | 59.88 | 57.61 | 57.61 |
| rise_time | ff_hot | 20.96 | 21.38 | 21.28 | 21.41 | 25.29 | 25.29 |
| rise_time | ss_hot | 17.03 | 16.27 | 16.21 | 16.41 | 19.52 | 19.52 |
| rise_time | tt | 16.63 | 16.36 | 16.29 | 16.49 | 19.64 | 19.64 |
| rise_time | ss_cold | 12.93 | 12.03 | 11.99 | 12.35 | 15.1 | 15.1 |
| rise_time | ff_cold | 15.81 | 16 | 15.93 | 16.11 | 19.23 | 19.23 |
| rise_time_full_scale | ff_hot | 22.46 | 22.61 | 22.51 | 22.62 | 26.97 | 26.97 |
| rise_time_full_scale | ss_hot | 18.14 | 17.33 | 17.26 | 17.45 | 20.81 | 20.81 |
| rise_time_full_scale | tt | 17.88 | 17.49 | 17.42 | 17.61 | 21.12 | 21.12 |
| rise_time_full_scale | ss_cold | 13.99 | 13.24 | 13.19 | 13.53 | 16.44 | 16.44 |
| rise_time_full_scale | ff_cold | 17.25 | 17.19 | 17.11 | 17.28 | 20.84 | 20.84 |
| supply_current | ff_hot | 9.226 | 9.136 | 9.136 | 9.136 | 9.14 | 9.14 |
| supply_current | ss_hot | 9.226 | 8.862 | 8.862 | 8.862 | 8.865 | 8.865 |
| supply_current | tt | 9.226 | 8.92 | 8.92 | 8.92 | 8.924 | 8.924 |
| supply_current | ss_cold | 9.226 | 8.684 | 8.684 | 8.684 | 8.688 | 8.688 |
| supply_current | ff_cold | 9.226 | 9.011 | 9.011 | 9.011 | 9.017 | 9.017 |
| reset_decay | ff_hot | 6.673 | 5.604 | 5.641 | 5.623 | 5.662 | 5.661 |
| reset_decay | ss_hot | 10.12 | 9.206 | 9.263 | 9.238 | 10.1 | 10.1 |
| reset_decay | tt | 7.018 | 8.027 | 8.079 | 8.05 | 8.367 | 8.366 |
| reset_decay | ss_cold | 7.031 | 12.69 | 12.77 | 12.71 | 13.89 | 13.89 |
| reset_decay | ff_cold | 4.574 | 7.821 | 7.872 | 7.835 | 7.493 | 7.493 |
| baseline_sigma | tt | 0.003721 | 0.00407 | 0.00407 | 0.00402 | 0.00402 | 0.003727 |

## Sign-off passes

- Pass 1 judged `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:5:20:mim` after extraction: it sized again because the factor of rise_time at tt moved by +5.7%; the factor of rise_time at ss_cold moved by +4.6%; the factor of rise_time at ss_hot moved by +5.2%; the factor of rise_time at ff_cold moved by +6.6%; the factor of rise_time at ff_hot moved by +6.3%; the factor of rise_time_full_scale at tt moved by +6.3%; the factor of rise_time_full_scale at ss_cold moved by +5.1%; the factor of rise_time_full_scale at ss_hot moved by +5.5%; the factor of rise_time_full_scale at ff_cold moved by +7.3%; the factor of rise_time_full_scale at ff_hot moved by +7.0%; the factor of enc_100f at tt moved by +3.6%; the factor of enc_100f at ss_hot moved by -2.7%; the factor of enc_100f at ff_cold moved by +3.4%; the factor of enc_400f at tt moved by +2.1%; the factor of enc_400f at ss_hot moved by -2.9%; the factor of reset_decay at ss_cold moved by +4.0%; the factor of reset_decay at ss_hot moved by +2.8%; the factor of reset_decay at ff_cold moved by +3.5%; the coupling moved by -2.8%.
- Pass 2 judged `M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20` after extraction: it sized again because the factor of rise_time at tt moved by -2.8%; the factor of rise_time at ss_cold moved by -2.6%; the factor of rise_time at ss_hot moved by -2.5%; the factor of rise_time at ff_cold moved by -3.1%; the factor of rise_time at ff_hot moved by -2.8%; the factor of rise_time_full_scale at tt moved by -3.1%; the factor of rise_time_full_scale at ss_cold moved by -3.1%; the factor of rise_time_full_scale at ss_hot moved by -2.9%; the factor of rise_time_full_scale at ff_cold moved by -3.3%; the factor of rise_time_full_scale at ff_hot moved by -3.1%; the factor of enc_100f at tt moved by -3.1%; the factor of enc_100f at ff_cold moved by -3.1%; the factor of enc_400f at tt moved by -2.3%; the factor of enc_400f at ff_cold moved by -2.4%; the factor of reset_decay at tt moved by +2.0%; the coupling moved by +2.7%.

The search after pass 2 picked that pass's point again under its own factors, so the run stopped there. The extracted figures of every judged point are kept in `specs/csa_signed.txt`, and the search holds a point that it has judged to them as well as to its models.

## Largest model error per row

| Row | Models as they are, against the bench (round 1) | Corrected models, against the bench (last round) | Prediction against the extracted block |
|---|---:|---:|---:|
| enc_100f | +5.5% | -2.9% | -0.0% |
| charge_gain | -0.4% | -0.2% | -0.0% |
| rise_time | +7.5% | -2.9% | +0.0% |
| rise_time_full_scale | +5.6% | -2.5% | -0.0% |
| supply_current | +6.2% | +0.0% | -0.0% |
| reset_decay | -44.6% | +0.5% | +0.0% |
| enc_400f | +6.2% | -2.9% | -0.0% |
| baseline_sigma | -8.6% | +1.2% | +7.9% |
| area | - | - | +0.0% |

## Area model against Magic

| Candidate | Model (um^2) | Magic (um^2) |
|---|---:|---:|
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20 | 2108.8 | 2108.8 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20:mim | 2236.5 | 2236.5 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:10:20 | 2338.4 | 2338.4 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:10:20:mim | 2363.6 | 2363.6 |
| M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 | 2364.2 | 2364.2 |
| M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:10:20:mim | 2422.5 | 2422.5 |

## Least area against the ENC target

`iss size csa -sweep-enc` searched the models with the committed corrections and extraction factors at each target, and `make plots` draws the curve with the hand-sized block and the pick as `build/plots/enc_area.png`. Only the pick's own point has been simulated and extracted. Every other area is a model figure. A curve stands at the target, which the sizer tightens by its 10% ENC margin, and each mark at the block's worst extracted ENC.

| Pad | ENC target (e-) | Least area (um^2) | Model ENC (e-) | Pick | Figures |
|---|---:|---:|---:|---|---|
| 100f | 100 | 2885.6 | 89.6 | M1_L=1 M1_NF=8 UNIT_L=8 M3_M=6 M4_M=2 MC=row:1:5:10:mim CF_SIDE=3.0 | model only |
| 100f | 125 | 2086.1 | 110.5 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:1:5:20 CF_SIDE=3.0 | model only |
| 100f | 150 | 1643.2 | 132.8 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=row:1:5:20:mim CF_SIDE=3.0 | model only |
| 100f | 175 | 1575.6 | 155.4 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=fill:2:8 CF_SIDE=3.0 | model only |
| 100f | 200 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 225 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 250 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 260 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 270 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 280 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 290 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 100f | 300 | 1454.5 | 163.9 | M1_L=1 M1_NF=6 UNIT_L=2 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 100 | none | none |  | model only |
| 400f | 125 | none | none |  | model only |
| 400f | 150 | none | none |  | model only |
| 400f | 175 | none | none |  | model only |
| 400f | 200 | none | none |  | model only |
| 400f | 225 | none | none |  | model only |
| 400f | 250 | 2885.6 | 224.0 | M1_L=1 M1_NF=8 UNIT_L=8 M3_M=6 M4_M=2 MC=row:1:5:10:mim CF_SIDE=3.0 | model only |
| 400f | 260 | 2780.6 | 232.1 | M1_L=1 M1_NF=8 UNIT_L=8 M3_M=6 M4_M=2 MC=none CF_SIDE=3.0 | model only |
| 400f | 270 | 2491.9 | 242.7 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20:mim CF_SIDE=3.0 | model only |
| 400f | 280 | 2364.2 | 251.6 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0 | model only |
| 400f | 290 | 2236.5 | 250.4 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20:mim CF_SIDE=3.0 | model only |
| 400f | 300 | 2108.8 | 267.1 | M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20 CF_SIDE=3.0 | the pick, simulated and extracted |
