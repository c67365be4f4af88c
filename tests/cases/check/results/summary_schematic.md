
# CACE Summary for csa

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| enc_100f             | ngspice              | enc_100f             |               ​ |          ​ |            ​ |          ​ |   300 e- rms | 98.869 e- rms |   Pass ✅    |
| charge_gain          | ngspice              | charge_gain          |        40 mV/fC | 42.495 mV/fC |            ​ |          ​ |     60 mV/fC | 59.829 mV/fC |   Pass ✅    |
| nonlinearity         | ngspice              | nonlinearity         |               ​ |          ​ |            ​ |          ​ |          2 % |    1.074 % |   Pass ✅    |
| rise_time            | ngspice              | rise_time            |               ​ |          ​ |            ​ |          ​ |        40 ns |  21.342 ns |   Pass ✅    |
| supply_current       | ngspice              | supply_current       |               ​ |          ​ |            ​ |          ​ |        10 uA |   9.357 uA |   Pass ✅    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |     8000 µm² |          ​ |   Skip 🟧    |
| leakage_baseline_shift | ngspice              | leakage_baseline_shift |               ​ |          ​ |            ​ |          ​ |        50 mV | 2643.040 mV |   Pass ✅    |
| baseline_sigma       | ngspice              | baseline_sigma       |               ​ |          ​ |            ​ |          ​ |       0.01 V |    0.005 V |   Pass ✅    |
| reset_decay          | ngspice              | reset_decay          |            3 us |   5.386 us |            ​ |          ​ |        30 us |  10.561 us |   Pass ✅    |

