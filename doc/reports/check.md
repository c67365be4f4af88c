Path: CACE 2.13.0 from build/cace/venv.

# Check of csa

Written by iss check csa: -source schematic at commit 049f39f, the datasheet ran in 41 s. The five corners of the specification are one CACE condition, because CACE crosses every condition with every other. Each names a section of build/check/csa/corners.lib with its process, supply, temperature and res and MIM cap corner, since CACE has no MIM corner condition of its own.

| Row | Worst (corner) | Limit | Unit | Status |
|---|---|---|---|---|
| enc_100f | 98.87 (ss_hot) | at most 300 | e- rms | pass |
| charge_gain | 42.49 (ss_cold) to 59.83 (ff_cold) | 40 to 60 | mV/fC | pass |
| nonlinearity | 1.074 (ff_hot) | at most 2 | % | pass |
| rise_time | 21.34 (ff_hot) | at most 40 | ns | pass |
| rise_time_full_scale | 22.6 (ff_hot) | at most 40 | ns | pass |
| supply_current | 9.357 (ff_hot) | at most 10 | uA | pass |
| area | 2968 (all) | at most 8000 | um^2 | pass |
| enc_400f | 265.5 (ss_hot) | at most 300 | e- rms | pass (stretch) |
| leakage_baseline_shift | 2643 (ff_hot) | at most 50 | mV | missed (stretch) |
| baseline_sigma | 0.004588 (tt) | at most 0.010 | V | pass (stretch) |
| reset_decay | 5.386 (ff_hot) to 10.56 (ss_cold) | 3 to 30 | us | pass |

## CACE against the bench on the schematic

Each figure of the run above against `signoff sim signoff/csa.toml BENCH --schematic` at the same corner. They must agree within 5%, ENC within 10%.

| Row | Corner | Run | Bench | Gap | Within |
|---|---|---|---|---|---|
| enc_100f | tt | 85.75 | 85.75 | +0.00% | yes |
| enc_100f | ss_cold | 76.47 | 76.47 | +0.00% | yes |
| enc_100f | ss_hot | 98.87 | 98.87 | +0.00% | yes |
| enc_100f | ff_cold | 71.69 | 71.69 | +0.00% | yes |
| enc_100f | ff_hot | 93.34 | 93.34 | +0.00% | yes |
| charge_gain | tt | 50.2 | 50.2 | +0.01% | yes |
| charge_gain | ss_cold | 42.49 | 42.49 | -0.01% | yes |
| charge_gain | ss_hot | 42.52 | 42.52 | -0.01% | yes |
| charge_gain | ff_cold | 59.83 | 59.83 | +0.00% | yes |
| charge_gain | ff_hot | 59.8 | 59.8 | +0.01% | yes |
| nonlinearity | tt | 0.9 | 0.9 | -0.00% | yes |
| nonlinearity | ss_cold | 0.6767 | 0.6766 | +0.01% | yes |
| nonlinearity | ss_hot | 0.9465 | 0.9465 | -0.00% | yes |
| nonlinearity | ff_cold | 0.6584 | 0.6584 | -0.00% | yes |
| nonlinearity | ff_hot | 1.074 | 1.075 | -0.05% | yes |
| rise_time | tt | 16.54 | 16.54 | +0.02% | yes |
| rise_time | ss_cold | 12.34 | 12.34 | +0.04% | yes |
| rise_time | ss_hot | 16.45 | 16.45 | -0.01% | yes |
| rise_time | ff_cold | 16.2 | 16.2 | -0.01% | yes |
| rise_time | ff_hot | 21.34 | 21.34 | -0.01% | yes |
| rise_time_full_scale | tt | 17.68 | 17.68 | +0.01% | yes |
| rise_time_full_scale | ss_cold | 13.56 | 13.56 | -0.00% | yes |
| rise_time_full_scale | ss_hot | 17.52 | 17.52 | -0.02% | yes |
| rise_time_full_scale | ff_cold | 17.4 | 17.4 | +0.01% | yes |
| rise_time_full_scale | ff_hot | 22.6 | 22.6 | +0.00% | yes |
| supply_current | tt | 9.152 | 9.152 | -0.00% | yes |
| supply_current | ss_cold | 8.931 | 8.931 | -0.00% | yes |
| supply_current | ss_hot | 9.101 | 9.101 | -0.01% | yes |
| supply_current | ff_cold | 9.235 | 9.235 | +0.00% | yes |
| supply_current | ff_hot | 9.357 | 9.357 | +0.01% | yes |
| area | all | 2968 | 2980 | -0.41% | yes |
| enc_400f | tt | 235.7 | 235.7 | +0.00% | yes |
| enc_400f | ss_cold | 208 | 208 | -0.00% | yes |
| enc_400f | ss_hot | 265.5 | 265.5 | +0.00% | yes |
| enc_400f | ff_cold | 202.1 | 202.1 | +0.00% | yes |
| enc_400f | ff_hot | 258.9 | 258.9 | -0.00% | yes |
| leakage_baseline_shift | tt | 2205 | 2206 | -0.02% | yes |
| leakage_baseline_shift | ss_cold | 1754 | 1754 | -0.02% | yes |
| leakage_baseline_shift | ss_hot | 1948 | 1948 | +0.02% | yes |
| leakage_baseline_shift | ff_cold | 2448 | 2448 | +0.01% | yes |
| leakage_baseline_shift | ff_hot | 2643 | 2643 | -0.00% | yes |
| baseline_sigma | tt | 0.004588 | 0.00459 | -0.04% | yes |
| reset_decay | tt | 7.285 | 7.285 | +0.00% | yes |
| reset_decay | ss_cold | 10.56 | 10.56 | -0.01% | yes |
| reset_decay | ss_hot | 8.184 | 8.184 | -0.00% | yes |
| reset_decay | ff_cold | 7.275 | 7.276 | -0.01% | yes |
| reset_decay | ff_hot | 5.386 | 5.386 | +0.01% | yes |
