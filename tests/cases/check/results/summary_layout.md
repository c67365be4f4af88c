
# CACE Summary for csa

**netlist source**: layout

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| enc_100f             | ngspice              | enc_100f             |               ​ |          ​ |            ​ |          ​ |   300 e- rms |          ​ |   Skip 🟧    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |     8000 µm² | 2465.201 µm² |   Pass ✅    |

