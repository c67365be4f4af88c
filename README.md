# issa-sizer

issa-sizer sizes a charge-sensitive amplifier (CSA) for silicon sensor pads of 100 fF to 400 fF on SkyWater SKY130 and signs it off. The amplifier `csa` is a folded cascode on the 3.3 V thick-oxide devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) with a MIM feedback capacitor and a long-channel PMOS reset. Its sizes live in one file, `design/csa/params.tcl`, which the xschem schematic reads when it is netlisted and the Magic layout script reads when it draws.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, xschem, Magic, Netgen, KLayout, Tcl 8.6, gnuplot, GNU Make, Python 3 with its `venv` module, and the sign-off command `signoff`. Then two commands do the work:

    make          # netlists, testbench decks, layout and device tables into build/
    make test     # guard-ring rule and unit tests, last line "N passed, N failed"

`make` writes these files:

| File | Made by |
|---|---|
| `build/netlist/csa.spice` | xschem, from `design/csa/csa.sch` |
| `build/benches/op.spice`, `pulse.spice`, `reset.spice`, `noise.spice`, `linearity.spice`, `leak.spice` | xschem, from `benches/*.sch` |
| `build/layout/csa.gds` | Magic, from `design/csa/layout.tcl`, which draws the floor plan of `design/csa/floorplan.tcl` |
| `build/lef/csa.lef` | Magic's `lef write`, in the same run, at the floor plan's GDS box (see "Layout") |
| `build/tables/DEVICE/CORNER_TEMP.csv` | `iss characterise`, for both devices |
| `build/fits/DEVICE.json` | `iss fit ekv`, from the tables |
| `build/finger/tables/`, `build/finger/fits/` | the same at the 2 um finger width that the layout draws, for `iss size csa` |
| `build/plots/DEVICE_tt_27_*.png` | `iss plot tables`, `iss plot fits` and `iss plot enc` |
| `build/plots/enc_area.png` | `iss plot sweep`, from `doc/reports/enc_area.csv` and `doc/reports/enc_area_marks.csv` |
| `build/cace/venv`, `build/cace/install.txt` | `scripts/install_cace.sh`: CACE 2.13.0 from PyPI in a virtual environment, and the record of whether it installed |

xschem needs the folder `$HOME/.xschem`; the Makefile creates it. `make check` then runs the CACE datasheet on the schematic (see "Checking with CACE").

## Sign-off

The block is judged by `signoff`, a tool that this project needs but does not contain:

    signoff run signoff/csa.toml

It runs DRC in Magic and KLayout, LVS in Magic and Netgen, RC extraction, and the benches on the extracted netlist at the five corners of the specification. Its report is in `build/signoff/csa/`. Only a last line `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's list of open items, with a reason for each row.

The corners and limits are in `signoff/csa.limits.toml`, a locked copy of the specification. You never edit it. `signoff/csa.toml` includes it and names the layout, the schematic netlist and the benches.

## Benches

Each bench in `benches/` is an xschem testbench of `csa` with a 1 uA reference into `ibias`, a sensor `{cd}` (100 fF unless a row sets it) that delivers positive charge into `in`, and 50 fF on `out`. Its measurement lines are kept in `benches/measure/BENCH.spice`, which the bench reads when xschem netlists it and which the CACE template of the bench reads too, so a fix there reaches both. They print the figures that the specification judges:

| Bench | What it runs | Prints |
|---|---|---|
| `op` | `.op` | `idd_ua`, `baseline_v` |
| `pulse` | 1 fC in 1 ns, 500 ns at 0.1 ns steps | `gain_mv_fc`, `rise_ns` (10% to 90%) |
| `reset` | 1 fC, 40 us at 5 ns steps | `decay_us`, time to 37% of the step, and `overshoot_pct`, the largest excursion past the baseline after it, in percent of the step (negative when `out` stays short of its baseline to the end) |
| `noise` | `.noise` through a noiseless CR-RC of 50 ns, then 1 fC for the shaped peak | `enc_e` |
| `linearity` | 1000, 2500, 5000, 10000, 15000, 20000 and 25000 e- in turn, 300 ns each at 0.2 ns steps, solved to `reltol=1e-4` | `inl_pct`, `rise_fs_ns` |
| `leak` | `.op` with `{ileak}` into `in`, then without it | `shift_mv` |

Every step is measured as a magnitude, so a stand-in whose output rises gives the same figures as one whose output falls. `inl_pct` is the largest deviation of a peak from the line through the origin fitted by least squares, over the line's value at that charge. `pulse` and `reset` take `{ileak}` too (default 0), so you can see the gain, rise time and return with leakage:

    signoff sim signoff/csa.toml pulse leak --at ileak=10p,100p,1n,10n,50n

A bench stops with an `Error:` line, and prints no figure, when its step does not move, has not peaked within the transient, has no 10% to 90% edge, or when a charge of the linearity sweep did not run. The time steps were chosen against finer runs on the extracted netlist at tt: each moves its figures by less than 0.1%, except `reset`, whose 5 ns steps read 0.3% under 2 ns steps. The leakage sweep is in `doc/reports/leakage.md`.

## Sensor leakage

`tclsh scripts/leak_sweep.tcl [-schematic] [-out FILE]` runs `leak`, `pulse` and `reset` at 1 fC, and `reset` at 25000 e-, with 10 pA, 100 pA, 1 nA, 10 nA, 50 nA and 100 nA into `in` and out of it, at every corner. It uses the extracted netlist unless you give `-schematic`, and runs three `signoff sim` jobs at a time with one ngspice each. A full sweep is 240 runs. It writes `doc/reports/leak_sweep.csv` unless you give `-out`, one line per leakage and corner:

| Column | Contents |
|---|---|
| leakage | `10p` to `100n`, negative out of `in` |
| corner | corner of the specification |
| shift_mv, gain_mv_fc, rise_ns, decay_us | `leak.shift_mv`, and `pulse` and `reset` at 1 fC |
| decay_25k_us, overshoot_25k_pct | `reset` at 25000 e- |
| netlist | `schematic` or `extracted` |

A run that stopped without its figure leaves `none` in the cell. `iss::leak::summary FILE` reads the table back and judges each line against the limits of the rows that judge those figures (leakage_baseline_shift, charge_gain, rise_time and reset_decay). A `none` misses. It gives the worst corner at each leakage (the largest shift, the first line on a tie) and the range that is tolerated in each direction: the largest leakage at which it and every smaller one of the same sign hold at every corner. A missing file or column, a line that does not read, a missing corner or leakage, and a cell that is neither a number nor `none` stop it with the file and line. `iss check csa -write` puts that range and the table's worst figures into `doc/datasheet.md`.

## Planted faults

`signoff run` plants each `[[fault]]` of `signoff/csa.toml` in a copy of the project, rebuilds it with `make`, and expects the named row to fail. Each patch in `tests/faults/` inserts one relative override on the line after the anchor line of `design/csa/params.tcl` (for example `set CF_SIDE [expr {$CF_SIDE * sqrt(2.0)}]`), so it applies to whatever sizes `iss size csa` wrote. Each says in its first lines that it is a deliberate test bug:

| Fault | Patch | Must fail |
|---|---|---|
| `cf_doubled` | CF drawn with twice its area | `charge_gain` |
| `input_length_x4` | M1 four times longer | `rise_time` |
| `bias_mirror_halved_rise` | M3 half as wide, so M1 loses more than half its current | `rise_time` |
| `bias_mirror_halved_enc` | the same patch | `enc_100f`, expected to miss (see `signoff/pending`) |

## Using iss

`bin/iss` sizes the CSA from the kit's own models. With `bin` on your PATH (`export PATH=$PWD/bin:$PATH`), the tool is used in five steps, each of which reads the files of the one before:

    iss characterise -dev pfet_g5v0d10v5 -L {0.5 1 2 4} -corners {tt ss ff}
    iss fit ekv -dev pfet_g5v0d10v5
    iss enc -cd 100f -tp 50n -id 8u -L 1 -W {5 10 20 40}
    iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area
    iss check csa

A list can be given in braces or in quotes (`-L {0.5 1 2 4}` or `-L "0.5 1 2 4"`), in bash as in a Tcl shell. The sections below describe each step.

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
| `flicker_alpha` | | exponent of the 1/f noise, S(f) = S(1 Hz) / f^alpha |

The noise columns are filled every 50 mV where the current is at least 0.1 nA/um and are blank elsewhere. They are the drain noise divided by gm squared, for the table's own width (`w_um`, 12 um in one finger unless you give `-w`), so scale them by that width over yours. The noise is taken by decades from 10 mHz to 100 MHz. The white floor is the least of the top three decades, and the 1/f part is what lies above it. The exponent is measured over the two decades below the highest frequency of 100 Hz or less where the 1/f part is at least ten times the floor, and a slope outside 0.5 to 1.5 stops the run. The kit's thick-oxide devices give 0.88 (pfet) and 0.89 (nfet) at every point, so their noise falls by a factor of 7.6 per decade, not 10.

Note that the kit's gds per width and threshold depend on the width and the finger count below about 10 um of total width. A table taken at 12 um describes wide devices, and you should characterise at your own width for a narrow one.

`iss plot tables -dev DEVICE [-corner C] [-temp T]` draws gm/ID against ID/W and Cgg/W against gm/ID, one curve per length, into `build/plots/`. `make tables` and `make plots` build both devices at the lengths, corners and temperatures that the sizing uses. `tclsh scripts/characterise_speed.tcl` times one run per corner against one run per length and writes `doc/reports/characterise_speed.md`.

## EKV fits

`iss fit ekv` fits the all-region EKV forms of gm and the gate capacitance to every table of a device:

    bin/iss fit ekv -dev pfet_g5v0d10v5 [-tables build/tables] [-out build/fits]

It fits the slope factor n and the specific current per square I_spec for each length, corner and temperature, and one C_ox and C_ov for each corner and temperature over all lengths. It prints a table of the parameters and then every range of the inversion coefficient IC where the fitted gm/ID or Cgg/W differs from the table by more than 10%. The fit runs from 0.1 nA/um up to the point where gm/ID has fallen to a tenth of its largest value, and the deviations are reported over the whole table above 0.1 nA/um.

`build/fits/DEVICE.json` holds, for each corner and temperature, C_ox (F/um^2), C_ov (F/um) and U_T, and for each length n, I_spec (A), the IC range of the fit, the ranges beyond 10% and the noise points. Each noise point gives IC, K_f (with S_v = K_f / (C_ox W L f^alpha) and f in Hz), the flicker exponent alpha and the white-noise factor S_white gm / 4kT. A fit file without the exponent was written by an older `iss fit ekv`, and `iss enc` refuses it. `iss plot fits -dev DEVICE [-corner C] [-temp T]` draws the table against the fit over IC. The fits at tt, where they miss and why, are in `doc/reports/ekv_fit.md`.

## Equivalent noise charge

`iss enc` predicts the ENC of an input device behind an ideal CR-RC shaper from the fits of `iss fit ekv`:

    bin/iss enc -cd 100f -tp 50n -id 8u -L 1 -W "5 10 20 40" [-tau 9n]

It takes the all-region expression of the reference thesis (chapter 4, the equation of the total ENC) with the 1/f spectrum K_f / (C_ox W L f^alpha) of the fit. The CR-RC indices are computed by integrating the shaper's weighting numerically. Without `-tau` they are e^2/8 for the white series and the parallel noise, and for the 1/f noise e^2 (2 pi T_p)^(alpha - 1) J(alpha), with J(alpha) the integral of x^(2 - alpha) / (1 + x^2)^2 from 0 to infinity. This is e^2/2 at alpha = 1 and 6.1 times that at alpha = 0.88 and 50 ns.

`-tau` gives the time constant of the amplifier's own closed loop. The signal, the series noise and the parallel noise all pass through that pole, so `iss enc` integrates every term through the shaper and the pole and divides by the lower shaped peak. A pole of a fifth of the peaking time lowers the white term by 14.5%. Without `-tau` the header says that the amplifier is taken as ideal.

The total capacitance at the input is C_D, the gate capacitance C_G of the fit, and whatever you give with `-cf` (the feedback capacitor and wiring). For each width it prints IC, C_G, gm, the excess factor, the flicker exponent, the white, 1/f and parallel terms and the total in e- rms, and marks the width of least ENC. Below the table it gives the textbook optima C_G = C_D/3 (white noise) and C_G = C_D (1/f noise) with their widths and ENC, where C_D includes `-cf`.

| Option | Default | Meaning |
|---|---|---|
| `-cd`, `-tp`, `-id` | required | sensor capacitance, peaking time, drain current |
| `-L`, `-W` | required | length and widths in um (a suffix such as `20u` gives metres) |
| `-dev`, `-corner`, `-temp` | `pfet_g5v0d10v5`, `tt`, `27` | which fit to read |
| `-cf` | `0` | other capacitance at the input, added to C_D |
| `-ifb`, `-ileak` | `0.1n`, `0` | feedback and leakage current, whose 2qI is the parallel noise |
| `-sink {W L ID}` | none | the fold sink, a device of the other polarity, whose white drain noise sets the excess factor from its own fit |
| `-excess F` | `1.15` | the excess factor when no sink is given |
| `-tau` | `0` | closed-loop time constant of the amplifier, 0 for an ideal one |
| `-fits` | `build/fits` | folder of the fits |

Every value takes SPICE suffixes (`100f`, `50n`, `8u`). A width, length or current outside the tables is an error, not an extrapolation. Lengths must be characterised ones, and the IC of every width must lie within the noise points of the fit. `iss plot enc -cd C -tp T -id I [-sink ...]` draws ENC against width at every characterised length with both optima marked. `make plots` draws it for 100 fF and 400 fF with the input current and fold sink of the CSA.

The noise bench `benches/noise.sch` measures the same figure on the CSA. It integrates `.noise` at the output of a CR-RC shaper of noiseless elements from 10 Hz to 10 GHz, takes the shaped peak of a 1 fC pulse from a transient, and prints `enc_e`. Its comparison with `iss enc` is in `doc/reports/enc.md`.

## Sizing the CSA

`iss size csa` picks the sizes of the least layout area that meet every held row of the spec file at every corner, checks its pick on the schematic and after extraction, and writes it to `design/csa/params.tcl`:

    bin/iss size csa -cd 100f -tp 50n -spec specs/csa.yaml -minimise area [-enc E [-enc-at 100f|400f]] [-evals N] [-rounds N] [-extract N]

The spec file `specs/csa.yaml` holds the rows, limits and corners of the locked limits and the project's own reset_decay row, and the sizer stops when they differ. Each row carries a design margin that tightens its limit (10% on ENC and both rise rows, 5% on the supply current, 2% on the gain). The sizer holds the binding rows and the stretch rows enc_400f and baseline_sigma, and it only reports leakage_baseline_shift, which this topology cannot meet. `-enc` may ask for a tighter ENC than the file, never a looser one. With `-enc-at 100f` it tightens enc_100f alone and drops enc_400f, and with `-enc-at 400f` it tightens enc_400f alone.

A run goes through three stages:

1. The search picks a candidate from the models (below).
2. Each correction round (`-rounds N`, default 3) simulates the pick with the project's benches on the schematic at the five corners, in `build/size/csa/roundN/`, one `signoff sim` per bench and one op per corner at once, with a progress line for each. Every model is then corrected by the bench over the model at that pick, and the search runs again. A candidate takes the corrections of the nearest simulated point of the grid, where another MC counts as three steps, because the reference filter sets how well the ENC model follows the bench. The rounds stop when the search picks a point that was already simulated, and `specs/csa_corrections.txt` keeps the corrections of every simulated point.
3. Each sign-off pass (`-extract N`, default 3) runs `make netlist benches layout` and `signoff run signoff/csa.toml --only spec` on the pick, and rewrites `specs/csa_extraction.txt` from that run and the pick's own schematic benches. It also writes the pick's extracted figures of the held rows to `specs/csa_signed.txt`, and from then on a candidate at that grid point is held to them against the tightened limits as well as to its models. The factors are those of one pick, and a pick with another reference filter can look feasible under them while its own extraction misses a margin, so without this record the passes can swing between two picks. The sizer starts again from stage 1 when a held row misses its limit after extraction or an extraction factor moved by more than 2%, and stops when the search picks the point of the last pass again under that pass's factors. A pick that still asks for another pass after N passes stops the run with an error.

`-rounds 0 -extract 0` gives the search alone, with the committed corrections, factors and signed-off figures (`-corrections none` drops the corrections). The tests run it so to check that it still writes the committed `params.tcl`.

Each candidate is judged at the five corners with that corner's tables and fits at the 2 um finger width (`build/finger/`), supply, temperature and MIM corner:

| Row | Model |
|---|---|
| enc_100f, enc_400f | M1, the sink M3, the output source M4 and their references, MB1 through the filter of the gate capacitance on `ibias`, and the parallel noise of MF, through the CR-RC and the amplifier's own pole |
| charge_gain | 1/CF at the cap corner with the ballistic deficit; the extraction adds the in-to-out coupling |
| rise_time | 2.2 times the closed-loop time constant |
| rise_time_full_scale | the same with M1's current lowered by a quarter of the current that the step draws, or slewing when that exceeds M1's current |
| supply_current | IDD of `params.tcl` |
| reset_decay | n U_T CF over the replica current, raised by the offset that M1's drain voltage gives against its diode replica MIR |
| baseline_sigma | M1's threshold mismatch and that of the mirrors, from the kit's Pelgrom coefficients |
| area | `iss::area::place`, the least GDS box over the placement choices of the floor plan that `design/csa/layout.tcl` draws |

The reference filter is one real pole, the capacitance on `ibias` over the transconductance of MB1. The capacitance holds the gates on `ibias` at their bias (MB8 and the MD1 chain at MB1's capacitance per area, MC at the inversion of MB1's source end), the MIMs stacked on MC at the corner's MIM parameters, and the wiring on `ibias` that the last extraction found (`ibias_wiring_ff` of `specs/csa_extraction.txt`). The test `filter_corner_against_ac` holds its corner frequency to an AC simulation of `ibias` at tt within 10%.

Two checks stand beside the rows: every device of both stacks keeps its drain voltage above saturation with the full-scale swing, and the fold pole lies at least five times above the loop bandwidth. Each row's model is multiplied by its correction and then by the factor of the last sign-off pass from `specs/csa_extraction.txt` (the extracted figure over the schematic's). `tclsh scripts/extraction_factors.tcl` writes the same file after a `signoff run` that you start yourself. The fold node and the cascode node are taken as changes from that run's operating point, because the tables hold no body effect. Nonlinearity has no model, so the headroom check stands in for it, and a sign-off pass judges it.

The search judges every point of a coarse grid with the models, and places each candidate that meets every held row with every placement choice of the floor plan (below), keeping the least box. It then refines one step around every candidate within 4% of the least area. `-evals N` (default 8000) limits the count of judged candidates, and a progress line is printed every 250. The shortlist is drawn by the layout script in Magic, and its bounding box decides. A spec that no candidate meets stops with the row and corner of the candidate that came closest. The grid:

| Variable | Values |
|---|---|
| M1 length | 0.5, 1 and 2 um |
| M1 fingers of 2 um | 2 to 16, even |
| length of the sink units of M3 and of MB1 | 1, 2, 4 and 8 um |
| sink units | 4, 6 and 8 |
| units of M4 (1/4 um each) | 2 |
| MC | none, one to three units of 5 or 10 by 10 or 20 um in rows of their own (`row:COUNT:WIDTH:LENGTH`), or one to four units of 2 by 4 or 8 um in the leftover of the rows (`fill:COUNT:LENGTH`), either with a MIM stacked on each unit (`:mim`) |

Each candidate's placement is searched with its sizes. The choices, written to `params.tcl` as `FP_WIDTH`, `FP_FOLD` and `FP_ORDER`, are the width of the rows (from the length of the input row to 28 um more), whether a chain, an array or a matched group longer than that width is folded, and the order in which the blocks fill the rows (signal flow, longest first, or tallest first). A choice that the floor plan cannot route, or that leaves a diffusion more than 14.75 um from its ring's taps (the kit's latch-up rules LU.2 and LU.3), is passed over.

The counts are even because a matched group of one reference and an even number of units is the only one that can share its centroid (see "Layout"). CF's side is not searched. It is set to centre the extracted gain between its limits at the cap corners. The sizer prints where the pick's box goes (devices, dummies, rings, routing channels and empty space). `doc/reports/sizing.md` gives the pick, where its area goes, every row predicted against the extracted block, the model and the bench of every round, the sign-off passes, the largest model error of each row and the area model against Magic (`tclsh scripts/sizing_report.tcl` writes it after a whole `signoff run`).

## Area against ENC

`-sweep-enc {T1 T2 ...}` makes `iss size csa` run its model-only search (`-rounds 0 -extract 0`) once for each pad and ENC target, one run per core at a time, and write the least model area at each target to `doc/reports/enc_area.csv` (`-sweep-out FILE`). At 100 fF the target replaces the limit of enc_100f and enc_400f is not held. At 400 fF it replaces the limit of enc_400f, and enc_100f keeps its own. Every target must be a positive number no higher than the spec's limit of 300 e- rms. Each run writes its record to `sweep/PAD_TARGET/` under `-work`. A run where no candidate meets the spec leaves its target without a pick, and any other failure stops the sweep.

A pick that meets a tighter target also meets every looser one, so each target takes the least area of its own run and of every tighter target, and the curve never rises as the target loosens. The CSV holds one line per pad and target:

| Column | Contents |
|---|---|
| pad | `100f` or `400f` |
| target_e | ENC target (e- rms) |
| area_um2 | least model area, or `none` where no run up to this target found a pick |
| enc_model_e | worst ENC over the corners that the models predict for the pick (e- rms) |
| from_target_e | target whose run found the pick |
| point | grid point and CF side of the pick |

`iss plot sweep -data FILE -marks FILE [-out DIR]` draws the least area against the target, one curve per pad, with marks for built blocks from a CSV of label, pad, ENC and area (`doc/reports/enc_area_marks.csv`, which `tclsh scripts/sizing_report.tcl` writes with the worst extracted ENC and the area of the hand-sized block and of the signed-off pick). `make plots` draws `build/plots/enc_area.png` from the committed files. A curve stands at the target, which the sizer tightens by its 10% ENC margin, and a mark at the block's worst extracted ENC, so the pick lies left of its own point on the curve.

## Changing a size

`design/csa/params.tcl` is written by `iss size csa`, and its first line names the command. The sizes stand above its anchor line and the sizes that follow from them below it, copied from `lib/iss/params_derived.tcl`: every mirror on `ibias` takes MB1's length, every branch current and the supply current are computed from W/L, and the replica MIR and its sink MB8 follow M1. The tests run the command again and fail if it does not write the committed file, so change the grid, the spec file or the derived sizes and run `iss size csa` again, rather than edit a size by hand. The netlist and the layout are rebuilt from it by `make`, so LVS keeps matching. MB8 never falls under the kit's least width of 0.42 um: a smaller current makes it longer at the same W/L. The floor plan stops when CF_SIDE lies off the kit's 5 nm grid, where the MIM generator may draw a top plate contact too narrow for its cut (`scripts/mim_contact_grid.tcl` checks every side on the grid). The generator draws the capacitor on a 10 nm step, so a side of an odd count of 5 nm steps comes out 5 nm larger, and the floor plan follows it. The sizer writes sides on the 10 nm step.

## Checking with CACE

The last step characterises the sized block with CACE from the datasheet `cace/csa.yaml`:

    iss check csa                    # the schematic at the five corners, then the benches beside it
    iss check csa -source pex        # on CACE's own extraction of build/layout/csa.gds

The datasheet has one parameter for each row of `specs/csa.yaml`, with its limits and unit, and the five corners as one condition `corner`. CACE crosses every condition with every other and has no MIM corner of its own, so each corner is a section of `build/check/csa/corners.lib` (written by the check) that holds the kit's files for the process and the res and MIM cap corner, the temperature and the supply. The stretch rows have `fail: false`, so CACE prints them and they judge nothing. The area row is CACE's Magic measure of `build/layout/csa.gds`. CACE skips that measure on the schematic, so the check runs the area row on the layout. The sigma of the baseline over 40 mismatch samples (seeds 1 to 40, as in `signoff run`) comes from `cace/scripts/sigma.py`.

The datasheet and the templates `cace/templates/*.sch` are generated. `iss size csa` writes the datasheet at its end, and `iss check csa -write yes` writes both from `specs/csa.yaml`, `design/csa/params.tcl` and `benches/*.sch`. Each template is its bench with the DUT as CACE's symbol, the corner section, the DUT netlist and the conditions in place of the bench's defaults, and a line that writes the figures in SI units, which CACE compares. The check refuses a datasheet that differs from the generated one, and names each line that does (an unknown key or condition, a missing or edited limit, an unparsed line).

`make` installs CACE with `scripts/install_cace.sh` and records the result in `build/cace/install.txt`. The check takes its path from that record alone. Where CACE installed, the check runs it, and a CACE run that exits with an error fails the check. Only where the install failed does the check run the same datasheet through the project's own ngspice control scripts (the plain path). The first line of the report names the path that ran.

The check prints the worst value of each row with its corner and limit, and exits non-zero when a binding row misses. On the schematic it also runs every bench with `signoff sim signoff/csa.toml BENCH --schematic` and requires each figure of the datasheet run to agree with the bench at the same corner within 5% (ENC within 10%). It writes:

| File | Contents |
|---|---|
| `build/check/csa/check.md` | The path, each row's worst value, and the agreement with the benches |
| `doc/reports/check.md` | The same, from a run of every row on the schematic |
| `doc/datasheet.md` | Pins, conditions, each row's worst value from this run and after extraction from the last `signoff run`, with the run that made each |
| `doc/datasheet_*_corners.png` | CACE's plots of the charge gain and of ENC over the corners |
| `build/check/csa/runs/` | CACE's run folders and logs |

`-rows {ROWS}` runs some rows only, and `-jobs N` sets the number of simulations at once (the core count by default). A figure after extraction is marked "earlier build" when the inputs of the last `signoff run` (its netlists, layout and bench decks) differ from the current build.

## Layout

The layout is drawn in two steps. `design/csa/floorplan.tcl` is plain Tcl with no Magic command: from the sizes and placement choices of `params.tcl` it places every device, dummy, guard ring, track and via on the kit's 5 nm grid and returns them with the box. `design/csa/layout.tcl` runs in Magic, draws each device with the kit's generator, paints what the floor plan returns, and writes `build/layout/csa.gds` and the LEF abstract `build/layout/csa.lef`. `iss size csa` takes its area from the same floor plan, so the box that it ranks is the box that signoff measures.

The floor plan packs blocks into rows. The input block (M1 with MIR, MFR, MF, CF and M5) opens the first PMOS row, because the `in` wire and CF's ties stay in the channel below it. Every other block takes the first row of its region with room for it within `FP_WIDTH`, else a new row. MC in rows of its own packs first, at the bottom of the NMOS region, so that other blocks can fill what its units leave. MC units in the leftover of the rows come last and take any gap that holds them. With `FP_FOLD yes`, a chain or array longer than the width is cut in two, and the M3 and M4 groups are drawn in three rows (see below). Each row has a routing channel of metal 2 tracks above and below it, and nets that reach more than one channel run on metal 3 columns.

The floor plan holds two facts of the tools as formulas: the outline of each generated device around its gate, and the hvi margin that Magic's GDS writer adds 0.165 um past the outer ring's tap. The layout script stops when a generated cell or Magic's box differs from the floor plan, and the tests draw every placement choice at the committed sizes and points at the edges of the sizing grid and compare the GDS box with the floor plan's. The floor plan also stops when a diffusion lies more than 14.75 um from its ring's taps, which the kit's latch-up rules LU.2 and LU.3 forbid past 15 um. `tclsh scripts/draw_grid.tcl` builds a copy of the project at each of 63 points that spread the sizing grid and the placement choices to their extremes, with the placement that the sizer would pick where the point names none, and judges each with signoff's drc and lvs and its GDS box against the floor plan's. It takes about two minutes on eight cores.

Matched devices stand in common-centroid groups. Each unit is one finger in a diffusion island of its own at the group's pitch, so every member sees the same neighbours, and a dummy of the group's W and L with every terminal on the supply closes each end. The units left of the centre face their source outward and the others are mirrored.

| Group | Members | Rows |
|---|---|---|
| MA | the fingers of M1 with the replica MIR | first PMOS row |
| MO | the units of M4 with their reference MB3 | one PMOS row, or three when folded |
| MS | the units of M3 with the reference diode MB1 | one NMOS row, or three when folded |

A folded group keeps its reference in the middle row with some of the units about it, and the rows above and below hold the rest in equal halves, each row closed by its own dummies and centred on the same x. A reference of one unit can share the centroid only with an odd number of rows, so a group folds into three. The channels between the three rows are padded so that the outer rows stand at equal distances from the middle one. When Magic draws, the layout script prints each member's centroid offset from its group's centre. MF and MFR have unequal roles, so they stand side by side and are reported as not common-centroid.

### Reference filter

MC is drawn in one of two ways, and either way can carry a MIM (`cap_mim_m3_1`) on each unit. The MIM lies wholly within the unit's gate, 0.28 um inside each end of the gate length and 0.05 um inside the diffusion edges, so it straddles no edge of diffusion, poly, li1 or metal 1 (capm.10), and the MIMs of two units that share a contact keep 0.84 um apart. Its size is `MCM_W` by `MCM_L` in `params.tcl`, derived from MC's. The bottom plates of a run of units share one metal 3 plate, which a tab takes up to the `ibias` track above the row. The top plates meet on a metal 4 strap that runs to the metal 1 between the NMOS ring and the outer ring, where a via stack takes it down to `vss`. The floor plan keeps metal 3 columns of other nets 1.34 um from every MIM and stops on a MIM that reaches past its gate, lies over li1 or metal 1, or meets metal 3 or a via 2 too near, before Magic draws anything. Note that neither Magic's nor KLayout's DRC deck of the kit checks capm.10, so the floor plan's check is the only one.

### Pins and LEF

Every port is brought to the edge of the GDS box: `in` and `ibias` on their metal 2 tracks to the west edge, `vdd` on metal 2 from the PMOS ring and `out` on metal 3 from CF's plate to the north edge, and `vss` on metal 1 from the outer ring to the south edge. The labels stand at those edges. The layout script sets the ports' direction and use, sets the cell's `FIXED_BBOX` to the floor plan's GDS box after `gds write` (a FIXED_BBOX set before it would be drawn as a boundary shape), and writes `csa.lef` with `lef write -hide`, so each pin is its metal at the edge and the rest of the cell is obstruction. `make lef` copies it to `build/lef/csa.lef`, which signoff's `lef` check judges. That check passes a LEF at Magic's own box too, so `tests/test_lef.tcl` holds the LEF's size to the GDS box and every pin to its edge.

`make rings` checks the guard rings of the built GDS with `rules/guard_rings.py`, and `make rings GDS=FILE` checks another GDS against the same extracted netlist. Each gate is classed by its implant. Its innermost closed tap ring must be its own kind (p+ tied by metal to `vss` for an nfet, n+ in the same n-well tied to `vdd` for a pfet), and the outer p+ ring is checked apart, so it never stands in for a device ring. The count of gates must equal the count of MOS devices that `signoff extract` finds. The rule prints one line per ring and ends with `RINGS PASS` or `RINGS FAIL`. `make test` runs it first.

`tclsh scripts/gradient_bench.tcl` applies one linear threshold gradient from the floor plan's coordinates to the M3 and M4 mirrors, placed as drawn and side by side, and writes the mirror ratio errors to `doc/reports/gradient.md`. The kit's mismatch has no position in it, so this bench and the centroid offsets show what the placement is worth.

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/iss`, `lib/iss/` | The sizing tool and its Tcl package |
| `design/csa/` | Schematic, symbol, sizes, the floor plan and the Magic layout script |
| `rules/` | The guard-ring rule, a KLayout script |
| `benches/` | xschem testbenches, and their measurement lines in `measure/` |
| `cace/` | The CACE datasheet, its templates and its sigma script |
| `signoff/` | Sign-off configuration, locked limits, open items |
| `specs/` | Spec file of the sizer, its corrections, the extraction factors of the last sign-off run and the extracted figures of every signed-off pick |
| `tests/` | Test runner, tests, `cases/` for test inputs, `faults/` for planted faults |
| `scripts/` | The CACE install that `make` runs, and scripts that are run by hand: benchmarks, the extraction factors, the sizing report, the grid drawing and the MIM contact check |
| `doc/` | Design review, the datasheet and reports |
| `.ci/run` | CI entry point |
