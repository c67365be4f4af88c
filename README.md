# issa-sizer

issa-sizer sizes a charge-sensitive amplifier (CSA) for silicon sensor pads of 100 fF to 400 fF on SkyWater SKY130 and signs it off. The amplifier `csa` is a folded cascode on the 3.3 V thick-oxide devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) with a MIM feedback capacitor and a long-channel PMOS reset. Its sizes live in one file, `design/csa/params.tcl`, which the xschem schematic reads when it is netlisted and the Magic layout script reads when it draws.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, xschem, Magic, Netgen, KLayout, Tcl 8.6, gnuplot and GNU Make, and the sign-off command `signoff`. Then two commands do the work:

    make          # netlists, testbench decks, layout and device tables into build/
    make test     # unit tests, last line "N passed, N failed"

`make` writes these files:

| File | Made by |
|---|---|
| `build/netlist/csa.spice` | xschem, from `design/csa/csa.sch` |
| `build/benches/op.spice`, `pulse.spice`, `reset.spice` | xschem, from `benches/*.sch` |
| `build/layout/csa.gds` | Magic, from `design/csa/layout.tcl` |
| `build/tables/DEVICE/CORNER_TEMP.csv` | `iss characterise`, for both devices |
| `build/fits/DEVICE.json` | `iss fit ekv`, from the tables |
| `build/plots/DEVICE_tt_27_*.png` | `iss plot tables` and `iss plot fits` |

xschem needs the folder `$HOME/.xschem`; the Makefile creates it.

## Sign-off

The block is judged by `signoff`, a tool that this project needs but does not contain:

    signoff run signoff/csa.toml

It runs DRC in Magic and KLayout, LVS in Magic and Netgen, RC extraction, and the benches on the extracted netlist at the five corners of the specification. Its report is in `build/signoff/csa/`. Only a last line `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's list of open items, with a reason for each row.

The corners and limits are in `signoff/csa.limits.toml`, a locked copy of the specification. You never edit it. `signoff/csa.toml` includes it and names the layout, the schematic netlist and the benches.

## Device tables

The sizing tool `bin/iss` starts from tables of the kit's own models. `iss characterise` sweeps the gate of one device at a drain-source voltage of half the supply, for every length you ask for, and writes one table per corner and temperature:

    bin/iss characterise -dev pfet_g5v0d10v5 -L "0.5 1 2 4" -corners "tt ss ff" -temps "-40 27 85"

Each corner and temperature is one ngspice run, which loads the combined model library once and sweeps every length in its control loop. The runs share the cores, one thread each (`-jobs N` caps them), and each prints a line when it ends. The device may be given by its short or its full kit name. The tables go to `build/tables/DEVICE/CORNER_TEMP.csv` unless you give `-out DIR`, and a table is replaced only when every run of the command has succeeded.

A table has one row per gate voltage in steps of 10 mV. Its header names the device, corner, temperature, width and units.

| Column | Unit | Meaning |
|---|---|---|
| `l_um` | um | drawn length |
| `vgs`, `vds` | V | magnitudes of the bias |
| `id_per_w` | A/um | drain current per width |
| `gm_over_id` | 1/V | from the model's own gm |
| `gds_over_id` | 1/V | from the model's own gds |
| `cgg_per_w` | F/um | gate capacitance with its overlaps, per width |
| `sv_1hz` | V^2/Hz | 1/f input noise at 1 Hz |
| `sv_white` | V^2/Hz | white input noise |

The noise columns are filled every 50 mV where the current is at least 0.1 nA/um and are blank elsewhere. They are the drain noise divided by gm squared, for the table's own width (`w_um`, 12 um in one finger unless you give `-w`), so scale them by that width over yours.

Note that the kit's gds per width and threshold depend on the width and the finger count below about 10 um of total width. A table taken at 12 um describes wide devices, and you should characterise at your own width for a narrow one.

`iss plot tables -dev DEVICE [-corner C] [-temp T]` draws gm/ID against ID/W and Cgg/W against gm/ID, one curve per length, into `build/plots/`. `make tables` and `make plots` build both devices at the lengths, corners and temperatures that the sizing uses. `tclsh scripts/characterise_speed.tcl` times one run per corner against one run per length and writes `doc/reports/characterise_speed.md`.

## EKV fits

`iss fit ekv` fits the all-region EKV forms of gm and the gate capacitance to every table of a device:

    bin/iss fit ekv -dev pfet_g5v0d10v5 [-tables build/tables] [-out build/fits]

It fits the slope factor n and the specific current per square I_spec for each length, corner and temperature, and one C_ox and C_ov for each corner and temperature over all lengths. It prints a table of the parameters and then every range of the inversion coefficient IC where the fitted gm/ID or Cgg/W differs from the table by more than 10%. The fit runs from 0.1 nA/um up to the point where gm/ID has fallen to a tenth of its largest value, and the deviations are reported over the whole table above 0.1 nA/um.

`build/fits/DEVICE.json` holds, for each corner and temperature, C_ox (F/um^2), C_ov (F/um) and U_T, and for each length n, I_spec (A), the IC range of the fit, the ranges beyond 10% and the noise points. Each noise point gives IC, K_f (J, with S_v = K_f / (C_ox W L f)) and the white-noise factor S_white gm / 4kT. `iss plot fits -dev DEVICE [-corner C] [-temp T]` draws the table against the fit over IC. The fits at tt, where they miss and why, are in `doc/reports/ekv_fit.md`.

## Changing a size

Edit `design/csa/params.tcl` and run `make` again. The netlist and the layout are rebuilt from it, so LVS keeps matching. Sizes that follow from others (the replica MIR and its branch current) are computed in the same file.

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/iss`, `lib/iss/` | The sizing tool and its Tcl package |
| `design/csa/` | Schematic, symbol, sizes and the Magic layout script |
| `benches/` | xschem testbenches with their ngspice control blocks |
| `signoff/` | Sign-off configuration, locked limits, open items |
| `tests/` | Test runner, tests, `cases/` for test inputs, `faults/` for planted faults |
| `scripts/` | Benchmarks that are run by hand |
| `doc/` | Design review and reports |
| `.ci/run` | CI entry point |
