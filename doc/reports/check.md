Path: CACE 2.13.0 from build/cace/venv.

# Check of csa

Written by iss check csa: -source schematic at commit 94e8941, the datasheet ran in 41 s. The five corners of the specification are one CACE condition, because CACE crosses every condition with every other. Each names a section of build/check/csa/corners.lib with its process, supply, temperature and res and MIM cap corner, since CACE has no MIM corner condition of its own.

| Row | Worst (corner) | Limit | Unit | Status |
|---|---|---|---|---|
| enc_100f | 103.8 (ss_hot) | at most 300 | e- rms | pass |
| charge_gain | 42.55 (ss_hot) to 59.88 (ff_cold) | 40 to 60 | mV/fC | pass |
| nonlinearity | 1.099 (ff_hot) | at most 2 | % | pass |
| rise_time | 21.4 (ff_hot) | at most 40 | ns | pass |
| rise_time_full_scale | 22.64 (ff_hot) | at most 40 | ns | pass |
| supply_current | 9.136 (ff_hot) | at most 10 | uA | pass |
| area | 2107 (all) | at most 8000 | um^2 | pass |
| enc_400f | 275.1 (ss_hot) | at most 300 | e- rms | pass (stretch) |
| leakage_baseline_shift | 2667 (ff_hot) | at most 50 | mV | missed (stretch) |
| baseline_sigma | 0.004017 (tt) | at most 0.010 | V | pass (stretch) |
| reset_decay | 5.623 (ff_hot) to 12.71 (ss_cold) | 3 to 30 | us | pass |

## CACE against the bench on the schematic

Each figure of the run above against `signoff sim signoff/csa.toml BENCH --schematic` at the same corner. They must agree within 5%, ENC within 10%.

| Row | Corner | Run | Bench | Gap | Within |
|---|---|---|---|---|---|
| enc_100f | tt | 90.7 | 90.7 | +0.00% | yes |
| enc_100f | ss_cold | 81.22 | 81.22 | +0.00% | yes |
| enc_100f | ss_hot | 103.8 | 103.8 | -0.00% | yes |
| enc_100f | ff_cold | 76.47 | 76.47 | +0.00% | yes |
| enc_100f | ff_hot | 98.77 | 98.77 | +0.00% | yes |
| charge_gain | tt | 50.23 | 50.23 | -0.00% | yes |
| charge_gain | ss_cold | 42.58 | 42.58 | +0.01% | yes |
| charge_gain | ss_hot | 42.55 | 42.55 | -0.01% | yes |
| charge_gain | ff_cold | 59.88 | 59.88 | +0.01% | yes |
| charge_gain | ff_hot | 59.79 | 59.79 | -0.01% | yes |
| nonlinearity | tt | 0.941 | 0.9411 | -0.01% | yes |
| nonlinearity | ss_cold | 0.7408 | 0.7408 | -0.00% | yes |
| nonlinearity | ss_hot | 0.9937 | 0.9937 | -0.00% | yes |
| nonlinearity | ff_cold | 0.7097 | 0.7097 | -0.00% | yes |
| nonlinearity | ff_hot | 1.099 | 1.099 | +0.02% | yes |
| rise_time | tt | 16.49 | 16.49 | -0.01% | yes |
| rise_time | ss_cold | 12.35 | 12.35 | +0.00% | yes |
| rise_time | ss_hot | 16.41 | 16.41 | -0.00% | yes |
| rise_time | ff_cold | 16.11 | 16.11 | +0.03% | yes |
| rise_time | ff_hot | 21.4 | 21.41 | -0.02% | yes |
| rise_time_full_scale | tt | 17.63 | 17.62 | +0.03% | yes |
| rise_time_full_scale | ss_cold | 13.54 | 13.54 | -0.04% | yes |
| rise_time_full_scale | ss_hot | 17.47 | 17.47 | +0.02% | yes |
| rise_time_full_scale | ff_cold | 17.3 | 17.3 | -0.00% | yes |
| rise_time_full_scale | ff_hot | 22.64 | 22.64 | +0.00% | yes |
| supply_current | tt | 8.92 | 8.92 | +0.00% | yes |
| supply_current | ss_cold | 8.684 | 8.684 | -0.00% | yes |
| supply_current | ss_hot | 8.862 | 8.862 | +0.00% | yes |
| supply_current | ff_cold | 9.011 | 9.011 | -0.00% | yes |
| supply_current | ff_hot | 9.136 | 9.136 | -0.00% | yes |
| area | all | 2107 | 2109 | -0.11% | yes |
| enc_400f | tt | 245.3 | 245.3 | +0.00% | yes |
| enc_400f | ss_cold | 217.1 | 217.1 | +0.00% | yes |
| enc_400f | ss_hot | 275.1 | 275.1 | +0.00% | yes |
| enc_400f | ff_cold | 211.3 | 211.3 | -0.00% | yes |
| enc_400f | ff_hot | 269.7 | 269.7 | +0.00% | yes |
| leakage_baseline_shift | tt | 2227 | 2227 | -0.00% | yes |
| leakage_baseline_shift | ss_cold | 1773 | 1773 | -0.02% | yes |
| leakage_baseline_shift | ss_hot | 1973 | 1973 | +0.02% | yes |
| leakage_baseline_shift | ff_cold | 2466 | 2466 | +0.01% | yes |
| leakage_baseline_shift | ff_hot | 2667 | 2667 | +0.00% | yes |
| baseline_sigma | tt | 0.004017 | 0.00402 | -0.07% | yes |
| reset_decay | tt | 8.05 | 8.05 | -0.00% | yes |
| reset_decay | ss_cold | 12.71 | 12.71 | -0.02% | yes |
| reset_decay | ss_hot | 9.238 | 9.238 | -0.00% | yes |
| reset_decay | ff_cold | 7.835 | 7.835 | +0.00% | yes |
| reset_decay | ff_hot | 5.623 | 5.623 | -0.01% | yes |
