# Layout of the CSA

The block is drawn from the floor plan of `design/csa/floorplan.tcl` with the sizes and placement choices of `design/csa/params.tcl` at e5a4220 (`M1_L=1 M1_NF=8 UNIT_L=4 M3_M=6 M4_M=2 MC=row:2:5:20 CF_SIDE=3.0`, rows of 48 um, nothing folded, blocks tallest first), which `iss size csa` picked. The figures below come from `make`, `make rings` and a whole `signoff run signoff/csa.toml` on that build, unless a line says otherwise.

## Area

The GDS box measures 51.08 um by 41.285 um, 2108.8 um^2. The common-centroid floor plan before its placement was searched measured 2980.5 um^2 for the sizes picked then, and the first pick of the sizer 2533.2 um^2. The project's goal is 1200 um^2, so the goal stays open in `signoff/pending`.

| Part | Area (um^2) | Share |
|---|---:|---:|
| Devices, MC and CF included | 699.6 | 33.2% |
| of which MC | 227.6 | 10.8% |
| Dummies | 49.0 | 2.3% |
| Guard rings, their spacing and the hvi margin | 415.9 | 19.7% |
| Routing channels | 761.5 | 36.1% |
| Empty space | 182.8 | 8.7% |

The routing channels hold the largest part of the box. Each of the seven rows has a channel of metal 2 tracks above and below it (nine channels and 31 tracks here), and every track is 0.5 um of height across the whole width. The MC filter, two MOS units of 5/20 um in a row of their own at the bottom, is the largest single device.

| Row | Blocks | Length (um) |
|---|---|---:|
| first PMOS row | group MA (M1's eight fingers and MIR), MFR, MF, CF, M5, MB4 | 41.06 |
| second PMOS row | group MO (M4's two units and MB3), MB7 | 33.98 |
| third PMOS row | the MD3 chain and the ten MD2 units | 46.09 |
| first NMOS row | group MS (M3's six units and MB1) | 45.22 |
| second NMOS row | the MD1 chain | 43.19 |
| third NMOS row | MB8, the MD5 chain, MB2, MB6, MB5 | 46.72 |
| MC row | the two MC units, M2 and MD4 in their leftover | 46.32 |

The ports reach the edges of the GDS box (`in` and `ibias` west, `vdd` and `out` north, `vss` south), and the LEF `build/lef/csa.lef` has the GDS box as its size. signoff's lef check passed it (51.08 by 41.285 um, 5 pins, no metal outside a PIN or OBS), and `tests/test_lef.tcl` held its size and pins to the floor plan.

## Matched groups

`layout.tcl` printed these offsets of each member's centroid from its group's centre.

| Group | Member | Units | Offset x (um) | Offset y (um) |
|---|---|---:|---:|---:|
| MA | M1 | 8 | 0.000 | 0.000 |
| MA | MIR | 1 | 0.000 | 0.000 |
| MO | M4 | 2 | 0.000 | 0.000 |
| MO | MB3 | 1 | 0.000 | 0.000 |
| MS | M3 | 6 | 0.000 | 0.000 |
| MS | MB1 | 1 | 0.000 | 0.000 |
| MF with MFR, not common-centroid | MF | 1 | 1.540 | 0.000 |
| MF with MFR, not common-centroid | MFR | 1 | -1.540 | 0.000 |

The groups stand in one row each at this width, so `doc/reports/gradient.md` holds as written (a linear threshold gradient of 0.05 mV/um moves the ratio of M3 to MB1 by +0.769% side by side and by +0.0006% as drawn, run again on this layout).

## Guard rings

`make rings` on the built layout:

    ring 1 n+ closed net vdd devices 41 (pfet 41)
    ring 2 p+ closed net vss devices 38 (nfet 38)
    outer ring p+ closed net vss
    gates 79, netlist devices 79
    RINGS PASS

The 79 gates are the 73 devices of the schematic and the six dummies, which LVS drops. The rule leaves out the cuts of a MIM's top plate contact, which join capm to metal 4 and not the metal 3 below, and a ring whose net carries a port label other than its supply fails.

## Sign-off

lock, drc, lvs, pex and lef pass. Every row is met after extraction, three of the four planted faults are caught, and the goal of 1200 um^2 is missed.

| Row | Limit | Worst after extraction | Corner |
|---|---|---:|---|
| enc_100f | at most 300 e- | 105.2 | ss_hot |
| charge_gain | 40 to 60 mV/fC | 41.39 (least) to 57.61 | ss_hot, ff_cold |
| nonlinearity | at most 2% | 1.200 | ff_hot |
| rise_time | at most 40 ns | 25.29 | ff_hot |
| rise_time_full_scale | at most 40 ns | 26.97 | ff_hot |
| supply_current | at most 10 uA | 9.140 | ff_hot |
| area | at most 8000 um^2 | 2108.8 | |
| reset_decay | 3 to 30 us | 5.661 (least) to 13.89 | ff_hot, ss_cold |
| enc_400f (stretch) | at most 300 e- | 267.1 | ss_hot |
| leakage_baseline_shift (stretch) | at most 50 mV | 2668, missed | ff_hot |
| baseline_sigma (stretch) | at most 10 mV | 3.73 | tt |

The nonlinearity row comes from the whole `signoff run signoff/csa.toml` at 94e8941, whose linearity bench solves to reltol 1e-4; that run gives every other figure of the table as it stands.

The extracted capacitance from `in` to `out` is 0.5206 fF (0.5215 fF before), the rest of the wiring on `in` is 10.23 fF (8.24 fF before, because `in` now runs out to the west edge), and the wiring on `ibias` is 70.5 fF, which the filter model of the sizer takes from `specs/csa_extraction.txt`. No capacitance between `in` and `ibias` was extracted.

In the faults check, `bias_mirror_halved_rise` failed rise_time with 53.30 ns at ff_hot, `cf_doubled` failed charge_gain with 22.36 mV/fC at ss_hot, `input_length_x4` failed rise_time with 73.91 ns at ff_hot, and `bias_mirror_halved_enc` raised enc_100f only to 147.0 e- at ss_hot, the expected miss of `signoff/pending`.

## Stacked MIM

The first sign-off pass of the sizer judged the same grid point with one MC unit of 5/20 um and a MIM of 19.44 by 4.9 um on it (2111.3 um^2). Its enc_400f after extraction was 274.7 e- at ff_hot, past the sizer's 270 e-, so the search set it aside for the two plain units (see `doc/reports/sizing.md`). That layout, built again from the same sizes, passed drc, lvs and pex, and its extracted netlist held no capacitance between `in` and `ibias` and 0.41 fF between `in` and `vss`.

## Mismatch at ff_hot

`signoff sim signoff/csa.toml op --corner ff_hot --samples 40` on the extracted netlist gave a supply current of 8.894 to 9.723 uA (sigma 0.175 uA), 2.8% under the 10 uA limit at its worst sample, and a baseline sigma of 3.77 mV. The kit draws mismatch per device in netlist order with no position in it, so this is a regression run and says nothing about the placement.
