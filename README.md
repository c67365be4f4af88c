# issa-sizer

issa-sizer sizes a charge-sensitive amplifier (CSA) for silicon sensor pads of 100 fF to 400 fF on SkyWater SKY130 and signs it off. The amplifier `csa` is a folded cascode on the 3.3 V thick-oxide devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) with a MIM feedback capacitor and a long-channel PMOS reset. Its sizes live in one file, `design/csa/params.tcl`, which the xschem schematic reads when it is netlisted and the Magic layout script reads when it draws.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, xschem, Magic, Netgen, KLayout, Tcl 8.6 and GNU Make, and the sign-off command `signoff`. Then two commands do the work:

    make          # netlists, testbench decks and layout of csa into build/
    make test     # unit tests, last line "N passed, N failed"

`make` writes these files:

| File | Made by |
|---|---|
| `build/netlist/csa.spice` | xschem, from `design/csa/csa.sch` |
| `build/benches/op.spice`, `pulse.spice`, `reset.spice` | xschem, from `benches/*.sch` |
| `build/layout/csa.gds` | Magic, from `design/csa/layout.tcl` |

xschem needs the folder `$HOME/.xschem`; the Makefile creates it.

## Sign-off

The block is judged by `signoff`, a tool that this project needs but does not contain:

    signoff run signoff/csa.toml

It runs DRC in Magic and KLayout, LVS in Magic and Netgen, RC extraction, and the benches on the extracted netlist at the five corners of the specification. Its report is in `build/signoff/csa/`. Only a last line `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's list of open items, with a reason for each row.

The corners and limits are in `signoff/csa.limits.toml`, a locked copy of the specification. You never edit it. `signoff/csa.toml` includes it and names the layout, the schematic netlist and the benches.

## Changing a size

Edit `design/csa/params.tcl` and run `make` again. The netlist and the layout are rebuilt from it, so LVS keeps matching. Sizes that follow from others (the replica MIR and its branch current) are computed in the same file.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/csa/` | Schematic, symbol, sizes and the Magic layout script |
| `benches/` | xschem testbenches with their ngspice control blocks |
| `signoff/` | Sign-off configuration, locked limits, open items |
| `tests/` | Test runner, tests, `cases/` for test inputs, `faults/` for planted faults |
| `doc/` | Design review and reports |
| `.ci/run` | CI entry point |
