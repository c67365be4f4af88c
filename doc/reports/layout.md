# Layout of the CSA

The block is drawn from the floor plan of `design/csa/floorplan.tcl` with the sizes of `design/csa/params.tcl` (`M1_L=1 M1_NF=6 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:10:20 CF_SIDE=3.0`, the same sizes as the block before the matched groups). The figures below come from `make`, `make rings` and a whole `signoff run signoff/csa.toml` on that build, unless a line says otherwise.

## Area

The GDS box measures 64.61 um by 46.13 um, 2980.5 um^2. The same sizes measured 2476.2 um^2 in the floor plan that placed the matched devices side by side, and the first pick of the sizer measured 2533.2 um^2. The 504 um^2 that the groups add come mostly from their dummies and from the islands of their own that every unit takes.

| Row | Devices | Width (um) |
|---|---|---:|
| first PMOS row | group MA (M1's six fingers and MIR), MFR, MF, CF, M5, group MO (M4's two units and MB3) | 57.22 |
| second PMOS row | the MD3 chain, the ten MD2 units, MB4, MB7 | 60.25 |
| first NMOS row | M2, MB5, the MD5 chain, MD4 | 36.93 |
| sink row | group MS (M3's six units and MB1), MB2, MB6, MB8 | 59.67 |
| MD1 row | the MD1 chain | 43.19 |
| MC row | two MC units of 10/20 um | 40.87 |

The second PMOS row sets the width. MB4 and MB7 moved there from the first PMOS row, which the groups made 71 um wide.

## Matched groups

`layout.tcl` prints these offsets of each member's centroid from its group's centre when Magic draws.

| Group | Member | Units | Offset x (um) | Offset y (um) |
|---|---|---:|---:|---:|
| MA | M1 | 6 | 0.000 | 0.000 |
| MA | MIR | 1 | 0.000 | 0.000 |
| MO | M4 | 2 | 0.000 | 0.000 |
| MO | MB3 | 1 | 0.000 | 0.000 |
| MS | M3 | 6 | 0.000 | 0.000 |
| MS | MB1 | 1 | 0.000 | 0.000 |
| MF with MFR, not common-centroid | MF | 1 | 1.540 | 0.000 |
| MF with MFR, not common-centroid | MFR | 1 | -1.540 | 0.000 |

A linear threshold gradient of 0.05 mV/um moves the ratio of M3 to MB1 by +0.769% side by side and by +0.0006% as drawn, and the ratio of M4 to MB3 by +0.202% and +0.00004% (`doc/reports/gradient.md`).

## Guard rings

`make rings` on the built layout:

    ring 1 n+ closed net vdd devices 39 (pfet 39)
    ring 2 p+ closed net vss devices 38 (nfet 38)
    outer ring p+ closed net vss
    gates 77, netlist devices 77
    RINGS PASS

The 77 gates are the 71 devices of the schematic and the six dummies, which LVS drops.

## Sign-off

drc, lvs and pex pass. Every row is met after extraction, and three of the four planted faults are caught.

| Row | Limit | Worst after extraction | Corner |
|---|---|---:|---|
| enc_100f | at most 300 e- | 102.7 | ss_hot |
| charge_gain | 40 to 60 mV/fC | 41.455 (least) to 57.648 | ss_cold, ff_hot |
| nonlinearity | at most 2% | 0.930 | ss_hot |
| rise_time | at most 40 ns | 24.39 | ff_hot |
| rise_time_full_scale | at most 40 ns | 25.96 | ff_hot |
| supply_current | at most 10 uA | 9.360 | ff_hot |
| area | at most 8000 um^2 | 2980.5 | |
| reset_decay | 3 to 30 us | 5.288 (least) to 11.21 | ff_hot, ss_cold |
| enc_400f (stretch) | at most 300 e- | 264.7 | ss_hot |
| leakage_baseline_shift (stretch) | at most 50 mV | 2644, missed | ff_hot |
| baseline_sigma (stretch) | at most 10 mV | 4.38 | tt |

The extracted capacitance from `in` to `out` is 0.5215 fF (0.5224 fF before), and the rest of the wiring on `in` is 8.24 fF (7.22 fF before), because M1's six fingers and MIR now spread over a longer row.

In the faults check, `bias_mirror_halved_rise` failed rise_time with 50.76 ns at ff_hot, `cf_doubled` failed charge_gain with 22.21 mV/fC at ss_hot, `input_length_x4` failed rise_time with 74.22 ns at ff_hot, and `bias_mirror_halved_enc` raised enc_100f only to 141.8 e- at ss_hot, the expected miss of `signoff/pending`.

## Mismatch at ff_hot

`signoff sim signoff/csa.toml op --corner ff_hot --samples 40` on the extracted netlist gave a supply current of 8.842 to 9.795 uA (sigma 0.205 uA), 2.0% under the 10 uA limit at its worst sample, and a baseline of 2.6618 to 2.6824 V (sigma 4.14 mV). The same run on the side-by-side floor plan gave 8.75 to 9.89 uA (sigma 0.225 uA). The kit draws mismatch per device in netlist order with no position in it, and the dummies change that order, so the two runs differ by their draws and not by the placement.

## Spread between two builds

The sizer's sign-off passes 1 and 3 judged the same `params.tcl` (git blob 14c05bb) and gave different figures at the hot corners: enc_100f 99.69 and 102.70 e- at ss_hot, 92.89 and 96.97 e- at ff_hot, enc_400f 258.55 and 264.66 e- at ss_hot, and nonlinearity 1.080% and 0.930% at ss_hot. A clean clone built by `.ci/run` at c9a85a8 gave the first set again. Two runs of `signoff sim signoff/csa.toml noise --corner ss_hot` on one build gave the same figure both times.

The two GDS files hold the same shapes on every layer (a KLayout XOR of the flattened layouts is empty) and the same cell names. signoff's extracted netlists of the two differ in how the capacitance on `out` is split over the pieces of the net and over parallel capacitors (651 against 645 capacitor lines, with the same total between each pair of nets in the lines that differ). The figures at the hot corners follow that split. Every row is met on both, and the tables above are those of the build at 049f39f.
