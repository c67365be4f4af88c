Design review record
====================

This record tracks each fault that a review of the CSA plan has shown, what was changed for it, and the test or run that covers it now. A fault whose test is not built yet stays open as a row of ``signoff/pending``, and the row is named here.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CF of 3.1 um side gives 24.95 fF at the cap-high corners, so the charge gain falls to about 39.6 mV/fC at ss_cold and ss_hot, under the 40 mV/fC minimum.
     - critical
     - CF is sized from the corner equation of the kit's MIM model. ``in`` and ``out`` never run side by side in the layout. The extraction of the 3.04 um side still gave 0.53 fF from ``in`` to ``out``, nearly all of it the metal 4 of the top plate contact over the bottom plate, and the gain fell to 40.58 mV/fC at ss_hot. The side was then re-centred to 3.00 um (``CF_SIDE`` in ``design/csa/params.tcl``), which gives 41.56 to 57.89 mV/fC over the five corners in the same run.
     - The charge_gain row at all five corners on the extracted netlist in ``signoff run``, and ``size_gain_centred_at_cap_corners`` in ``tests/test_size.tcl``, which judges the committed sizes and requires the predicted gain inside 40 to 60 mV/fC at every corner and centred between the tightened limits. ``iss size csa`` now owns CF's side and centres it with the extracted coupling of ``specs/csa_extraction.txt``.
   * - R2
     - Halving every bias mirror moves ENC from 43 e- to only 50 e- at tt, so a fault planted that way can never fail enc_100f.
     - major
     - The planted fault ``tests/faults/bias_mirror_halved.patch`` halves only the mirror that feeds M3 (``M3_W`` halved after the anchor line of ``params.tcl``), so M1 loses more than half its current (from 4 to 1.5 uA on the first block). Its ENC entry is kept and listed as an expected miss. The design is not weakened. The replica sink MB8 would then need 0.375 um, under the kit's least width, so ``params.tcl`` keeps it at 0.42 um and makes it longer at the same W/L.
     - The faults check of ``signoff run``. In the run of the faults on commit 2ce79cc, ``bias_mirror_halved_rise`` was caught with 41.3 to 61.8 ns over the five corners (limit 40 ns), and ``bias_mirror_halved_enc`` was not: ENC rose from 72.9 to 99.7 e- to 98.3 to 150.2 e- (limit 300 e-). On the re-sized block it reached 137.7 e- at ss_hot while its rise half was caught with 51.1 ns at ff_hot, and with the common-centroid floor plan 141.8 e- against 50.76 ns. It stays open as ``csa:faults:bias_mirror_halved_enc`` in ``signoff/pending``.
   * - R3
     - Sizes written into both ``params.tcl`` and the schematic let a fault patch reach the layout but not the netlist, so LVS fails before the named row is judged.
     - major
     - ``design/csa/params.tcl`` is the only store of sizes. The schematic reads it when xschem netlists it, and the layout script reads it when Magic draws.
     - ``params_reach_netlist_and_layout`` in ``tests/test_params.tcl`` changes M1's length in a copy of the project, rebuilds, and finds the new length in the netlist and in the extracted layout. The faults check of ``signoff run`` plants each patch of ``tests/faults/`` and rebuilds with ``make``; it judges only the named row, so ``signoff run --only lvs,pex,drc`` was run once on a copy with each of the three patches applied at commit 2ce79cc, and all three passed.
   * - R4
     - With 50 nA of sensor leakage, MF needs about 0.5 V more gate drive, ``in`` rises until M1 starves and ``out`` falls to ``vss``.
     - major
     - None in this release. The leak bench prints the shift as a magnitude, and the stretch row stays unmet until a sink beside MF carries the leakage (K2). The tolerated leakage is stated from ``scripts/leak_sweep.tcl``, a sweep of 10 pA to 100 nA in both signs on the extracted compact block: shift, gain, rise and decay hold at every corner up to 10 pA into ``in`` and 100 pA out of it, and at 50 nA the shift is 1.77 to 2.67 V (``doc/reports/leakage.md``).
     - The stretch row leakage_baseline_shift, printed by ``signoff run`` and by ``iss check csa`` in ``doc/datasheet.md``, whose section on sensor leakage gives the range per sign from ``doc/reports/leak_sweep.csv``, and the tests ``leakage_*`` of the sweep's reader.
   * - R5
     - The slowest corner for the rise time is ff_hot (26.1 ns), not ss_hot, because gm1 falls with temperature and the cap-low Cf lowers the feedback factor.
     - minor
     - ``iss size csa`` evaluates the rise time at every corner with that corner's Cf.
     - The rise_time row at ff_hot in ``signoff run``, and ``size_worst_rise_at_ff_hot_for_first_block`` in ``tests/test_size.tcl``, which finds the sizer's slowest corner at ff_hot for the first block's sizes.
   * - R6
     - A CACE run that installs but fails on a bad key falls through to the plain ngspice path and publishes a datasheet.
     - minor
     - ``scripts/install_cace.sh`` (run by ``make`` and ``.ci/run``) writes the result of the install to ``build/cace/install.txt``, and ``iss check csa`` takes its path from that record alone. A CACE exit code other than 0 (every limit met) or 2 (a limit missed) fails the check with the error lines of CACE's log, and the plain path is never started. Before either path runs, the datasheet is compared line by line with the one that ``specs/csa.yaml`` and ``params.tcl`` give, and every unknown key, unknown condition, missing limit, edited value or unparsed line is named with its line number.
     - ``check_garbled_bad_key``, ``check_garbled_missing_limit``, ``check_garbled_unknown_condition``, ``check_garbled_unparsed_line`` and ``check_edited_limit_refused`` in ``tests/test_check.tcl``, each run on both paths, and ``check_cace_failure_fails_check``, which plants ``tests/faults/cace_dut_missing.patch`` in a copy of the templates and expects the check to fail on CACE's exit code 1 with no plain run.
   * - R7
     - Charge drawn out of ``in`` fails charge_gain and nonlinearity after extraction, and no document named the sign.
     - minor
     - The datasheet and README state positive charge into ``in``.
     - No test: ``iss check csa`` writes the text into ``cace/csa.yaml`` and ``doc/datasheet.md``.

Second review of the plan
-------------------------

Both cases held for the plan as written and both are mended in the block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - MIR copies the level of ``in`` for the replica MFR, but nothing tied its size to M1. A change to M1's width or current alone shifts ``in`` away from the copied level, and MF's current moves exponentially with the shift.
     - major
     - MIR is one finger of M1 with M1's length, and its branch current is M1's current divided by the same ratio (``MIR_RATIO`` is ``M1_NF``). Both follow from M1's entries in ``params.tcl``, so ``iss size`` only has to rewrite M1. A MIR finger of another width than M1's falls into another model bin, which moved ``in`` 21 mV below the copy at tt.
     - The own row reset_decay in ``signoff/csa.toml`` holds the decay time of the pulse, and so MF's current, at every corner.
   * - S2
     - Nothing in the plan made the 0.1 nA replica current from the 1 uA reference, and a plain mirror with that ratio does not fit the area.
     - major
     - A divider of three stages (MD1 to MD5) takes 0.1 uA from the reference diode through ten units in series, divides it by 100 with a ten-unit parallel diode and a ten-unit series mirror, and sinks the last tenth through another series mirror. It adds 0.1 uA to the supply.
     - The same reset_decay row.

Review of the sizing plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Rise time is corrected on the schematic but judged after extraction, which slows it by about a fifth at every corner, so a pick on the rise row at ff_hot misses 40 ns.
     - critical
     - ``specs/csa_extraction.txt`` holds a factor per row and corner (extracted over schematic) and the in-to-out coupling. The sizer multiplies its models by them. Each sign-off pass of ``iss size csa`` rewrites the file from its own pick's extracted run and schematic benches, and sizes again when a factor moves by more than 2%, so the spec file keeps only 10% margin on both rise rows. The first block did not keep the earlier 25% margin at ff_hot (31.0 ns at full scale after extraction, against the 30 ns that the margin left of 40 ns). The pick of the full loop has M1 at 5 uA in six fingers and measures 2476.2 um^2, against 2399.3 um^2 for the first block and 2533.2 um^2 for the pick with the hand-sized block's factors and 25% margin.
     - The rise rows at ff_hot in ``signoff run`` on the pick (24.53 ns, and 25.97 ns at full scale, both against 40 ns), the two sign-off passes of the loop (the second found no factor moved by more than 2%) and the tables of ``doc/reports/sizing.md``.
   * - S2
     - With a new reference length the width-ratio formulas move every current on ``ibias``.
     - critical
     - Every mirror on ``ibias`` takes MB1's length and every current and the supply current are computed from W/L in ``lib/iss/params_derived.tcl``. M4 is built from units of MB3, because the kit's pfet of 2 um carried 28% less than twice the current of one of 1 um.
     - ``currents_op_at_1um`` to ``currents_op_at_8um`` in ``tests/test_currents.tcl`` hold the formula currents against an op at every sink length of the grid. They miss 10% on ID1 at every length (body effect in the ten-unit stack, about -19%) and on I4 at 4 um and 8 um (-10.8% and -12.2%, the nfet width effect between MB2 and MB1), and are listed in ``tests/misses``. ``currents_follow_the_reference_length`` shows that a new MB1 length moves no current, and the reset_decay row holds in ``signoff run`` on the re-sized block (5.45 to 12.31 us).
   * - S3
     - A sum of footprints ranks candidates wrongly, because the row placement of ``layout.tcl`` sets the bounding box.
     - major
     - The sizer's area is the least GDS box over the placement choices of the floor plan in ``design/csa/floorplan.tcl`` (``iss::area::place``), which ``design/csa/layout.tcl`` draws, and the shortlist is drawn in Magic, whose bounding box decides.
     - ``tests/test_area.tcl`` (the model against Magic at six candidates and at the review's five cases, drawn) and ``floorplan_box_meets_magic`` in ``tests/test_floorplan.tcl``, ``placement_every_choice_meets_magic`` in ``tests/test_placement.tcl`` (every placement choice at the committed sizes), ``scripts/draw_grid.tcl`` (63 points of the grid and of the placement choices that spread every variable and its extremes, each built and judged by signoff's drc and lvs: 58 drawn with the floor plan's box to 0.000%, none failed drc or lvs, 5 refused by the placer and so never picked, on the compact floor plan of this change), the shortlist table of ``doc/reports/sizing.md``, and the area row of ``signoff run``.
   * - S4
     - A series device into the gate of M3 adds noise instead of filtering it, because its channel is a distributed RC.
     - major
     - No series filter device is in the grid, since no bench has shown one that filters at every corner. MC stays, in rows of its own or in the leftover of the rows, with or without a MIM stacked on each unit, and the grid may shrink it or drop it.
     - The noise bench at the five corners on the pick in ``signoff run`` (enc_100f 77.5 to 105.2 e-, enc_400f 205.4 to 267.1 e- on the compact floor plan), the same bench on the stacked-MIM form of the first sign-off pass (``doc/reports/sizing.md``, section Reference filter), and ``filter_corner_against_ac`` in ``tests/test_filter.tcl`` (the filter's corner from the model against an AC simulation of ``ibias`` at tt, within 10%).
   * - S5
     - Sizing inside CI breaks the time budget, the reproducibility and the fault patches.
     - major
     - The full sizing run (the search, the correction rounds and the sign-off passes) is made outside CI and named in ``doc/reports/sizing.md``. The search alone runs in the tests with the committed corrections and extraction factors (``-rounds 0 -extract 0``), and the fault patches insert relative overrides after the anchor line of ``params.tcl``.
     - ``size_reproduces_params`` and ``size_same_params_twice`` in ``tests/test_size.tcl``, ``currents_fault_patches_apply`` in ``tests/test_currents.tcl``, and the four fault entries of ``signoff run`` on the pick (three caught, ``bias_mirror_halved_enc`` the expected miss at 141.8 e- on the common-centroid floor plan).
   * - S6
     - A correction taken from the last simulated pick alone holds only near that pick. With the corrections of a pick with MC of two 10/20 um units, the ENC model at 400 fF put a pick with 5/20 um units 3.2% under its bench at ss_hot (272.6 against 281.5 e-, round 2 of ``doc/reports/sizing.md``). In the first run of the loop, where each search took the last pick's corrections alone, the search went back and forth between such picks without end.
     - major
     - Every simulated point keeps its corrections in ``specs/csa_corrections.txt``, and a candidate takes those of the nearest simulated point of the grid, where another MC counts as three steps. The rounds stop when the search picks a point already simulated.
     - ``rounds_nearest_point_corrects`` in ``tests/test_rounds.tcl``, and the loop run of ``doc/reports/sizing.md`` (three rounds, then the search picked the third round's point again, and the second sign-off pass kept every factor within 2%).
   * - S7
     - A side of CF off the kit's 5 nm grid made the MIM generator draw a top plate contact 0.315 um wide, too narrow for its cut, so CF's top plate floated. The fault patch ``cf_doubled`` multiplied the side by the square root of 2 and hit it on the pick, and its charge bench gave no figure in place of a low gain.
     - major
     - The floor plan (``design/csa/floorplan.tcl``) stops with an error on a side off the grid, and the patch rounds the side to 10 nm. ``scripts/mim_contact_grid.tcl`` drew a contact of at least 0.32 um at all 1001 sides on the grid from 2 um to 7 um.
     - ``area_magic_fails_off_grid`` in ``tests/test_area.tcl``, and the fault entry ``cf_doubled`` of ``signoff run`` on the pick (caught on charge_gain).

Review of the layout plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A gap in the NMOS ring, an nfet moved out of its ring or a pfet moved out of its n-well all pass a rule that asks only for some closed p+ ring on ``vss`` around each nfet, because the outer ring is one. A broken ring drops out of the list of rings, and a rule that reads only the top cell finds no gates.
     - critical
     - ``rules/guard_rings.py`` reads the GDS flattened, classes each gate by its implant, and requires its innermost closed tap ring to be of its own kind (an n+ ring in the same n-well for a pfet) and tied by metal to its supply label. The outer p+ ring is checked apart and never counts as a device ring, and the count of gates must equal the MOS count of ``signoff extract``.
     - The planted copies of ``tests/test_rings.tcl`` (a 5 nm gap in the NMOS ring with the outer ring intact, the NMOS ring's implant swapped, an nfet moved out of its ring inside a grown outer ring, a pfet moved out of its n-well, the ring's metal tie to ``vss`` cut, no ``vss`` label, a missing layer, a garbled label, a missing GDS or netlist and one device too many), each failing for its own reason, and ``make rings`` on the built layout, which ``make test`` runs first.
   * - L2
     - A MIM stacked over devices breaks capm.10 where it straddles an edge of nwell, diff, tap, poly, li1 or met1, and blocks the vertical routing on metal 3.
     - major
     - A MIM is stacked only within the gate of an MC unit (0.28 um inside each end of the gate length, 0.05 um inside the diffusion edges), where no edge of nwell, diff, tap, poly, li1 or metal 1 lies, with its bottom plate a metal 3 block that the placer keeps columns of other nets 1.34 um from. The floor plan stops on a MIM that reaches past its gate, lies over li1 or metal 1, or meets metal 3 or a via 2 too near, before Magic draws. The area of MC and its MIMs is charged to the box like any device. Neither Magic's nor KLayout's DRC deck of the kit checks capm.10, so the floor plan's check is the only one for that rule.
     - ``placement_mim_within_gate`` (a MIM one grid step inside MC's gate both ways is placed, one step past the diffusion edges or the gate ends is refused, and ``iss::area::magic`` writes no GDS for it) and ``placement_mim_clear_of_metal`` (metal 1 or li1 one step into the MIM refused, metal 1 beside it and metal 2 over it placed, metal 3 at 1.33 um refused and at 1.34 um placed, a via 2 at 0.095 um refused) in ``tests/test_placement.tcl``, ``area_mc_follows_params`` in ``tests/test_area.tcl`` (four MIMs extracted on four units), and drc of ``signoff run`` on the pick.
   * - L3
     - Supply-shorted dummies cannot abut arrays that end on signal contacts (M1 with an odd finger count, M3's alternating units, M4), and a single member such as MB1 alone on its island sees other neighbours than the units it matches.
     - major
     - Each unit of a matched group (M1's fingers with MIR, M3's units with MB1, M4's units with MB3) is one finger in a diffusion island of its own at the group's pitch, so every member, the single ones included, has the same diffusion length and the same neighbours, and no dummy shares a diffusion with a signal contact. A dummy of the group's W and L with every terminal on the supply closes each end, and the end units face it with their supply contact. A group of one reference and N units can share its centroid only for an even N, so the sizing grid holds even counts of M1's fingers (2 to 16), M3's units (4, 6, 8) and M4's units (2). MF and MFR have unequal roles (MF between ``in`` and ``out`` with its ``out`` contact beside CF, MFR a diode on ``vrep``), and a pair of single devices cannot share a centroid in one row, so they stand side by side at 3.08 um apart with no dummy, as reported. MB2, MB6 and MB8 copy MB1 at other widths and sit beside the group in the sink row.
     - ``floorplan_committed_groups_centred``, ``floorplan_dummies_on_supply``, ``floorplan_interleave_centres`` and ``floorplan_group_offsets_in_um`` in ``tests/test_floorplan.tcl``, the centroid lines that ``layout.tcl`` prints, and lvs of ``signoff run``, which drops the shorted dummies.
   * - L4
     - A 40-sample mismatch draw before and after cannot show the common centroid: the kit draws mismatch per device with no position, and the draws follow netlist order.
     - major
     - The centroid is shown by geometry and by ``scripts/gradient_bench.tcl``, which applies one linear threshold gradient from the floor plan's coordinates to the M3 and M4 mirrors, placed as drawn and side by side. The kit's thick-oxide devices take no threshold offset per instance, so a DC source in series with each gate stands in for it. The 40-sample draw of ``op`` at ff_hot stays as a regression run.
     - ``tests/test_gradient.tcl`` (the side-by-side error against the hand estimate, the common-centroid error under 2% of it, the order reversed, the gradient doubled), ``doc/reports/gradient.md``, and the regression run of ``doc/reports/layout.md``.
   * - L5
     - The LEF takes Magic's box, while the GDS writer adds the hvi marker 0.165 um past it and the placer and signoff measure the GDS.
     - major
     - The floor plan holds the hvi margin as a fact beside the device outline, and its GDS box is the outer ring grown by it. Every port is brought to an edge of that box on metal 1, 2 or 3 across the outer ring (``in`` and ``ibias`` west, ``vdd`` and ``out`` north, ``vss`` south), and the layout script writes the LEF with ``FIXED_BBOX`` set to the box after ``gds write``. Signoff's lef check passes a LEF at Magic's own box as well, so the project's LEF test holds the size and the pins.
     - ``floorplan_box_meets_magic`` (the floor plan's Magic box and GDS box against Magic and KLayout at the committed sizes, three points at the grid's edges and a folded placement, the pins at the west, south and north edges and the 0.165 um margin on the east) and ``placement_every_choice_meets_magic`` in ``tests/test_placement.tcl`` (every placement choice at the committed sizes), and ``floorplan_outlines_meet_generator`` in ``tests/test_floorplan.tcl``. ``lef_size_is_gds_box``, ``lef_pins_reach_their_edges``, ``lef_short_box_caught`` and ``lef_missing_or_garbled_fails`` in ``tests/test_lef.tcl`` (the LEF's SIZE and ORIGIN against the floor plan's GDS box and KLayout's, each pin on its label's metal at its edge, a LEF at Magic's own box or with its pins pulled in, a missing, garbled or cut LEF), and lef of ``signoff run`` on ``build/lef/csa.lef``.

Changes from the first sizes
----------------------------

Four sizes of the plan were changed while the block was simulated. Each change is kept in ``design/csa/params.tcl`` or the schematic, and the figures below come from ``signoff run signoff/csa.toml`` on the extracted layout unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 54

   * - Device
     - Plan
     - Now
     - Reason
   * - M1
     - 20/1, 4 fingers
     - 20/1, 8 fingers
     - MIR must be one finger of M1 (S1). With 5 um fingers the 2.5 um replica fell into another model bin, and ``in`` sat 21.5 mV below the copy at tt. With 2.5 um fingers both share a bin, and the offset is 0.2 mV at tt, 3.8 mV at ss_cold and 3.2 mV at ff_hot (ngspice on the schematic netlist, one corner at a time).
   * - M2
     - 4/1
     - 8/0.5, 2 fingers
     - The fold pole at 4/1 let the step overshoot by 2% at tt. At 8/0.5 the overshoot is 0.45% (same simulation).
   * - MF, MFR
     - 0.42/20
     - 1/2
     - The channel charge of a 20 um long MF added 4.3% to the gain. At 2 um it adds 0.5%, and the replica still sets 0.085 nA to 0.126 nA over the corners.
   * - CF
     - 3.04 um side
     - 3.00 um side
     - Re-centred for the extracted coupling (R1).

The extracted figures of that run are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - Charge gain (mV/fC)
     - Rise time (ns)
     - Reset decay (us)
   * - tt
     - 7.81
     - 48.83
     - 23.95
     - 10.05
   * - ss_cold
     - 7.58
     - 41.87
     - 18.79
     - 17.58
   * - ss_hot
     - 7.74
     - 41.56
     - 24.28
     - 12.45
   * - ff_cold
     - 7.91
     - 57.89
     - 22.76
     - 8.65
   * - ff_hot
     - 8.02
     - 57.61
     - 30.48
     - 6.39

The block measures 1776 um^2 with its guard rings, and the baseline sigma over 40 mismatch samples at tt is 3.7 mV. The rise time grew by about a fifth from the schematic netlist (19.3 ns at tt) because the extraction adds 15 fF to the fold node ``x``, 9.8 fF to ``in`` and 8.9 fF to ``out``.

Noise of the bias reference
---------------------------

The first run of the noise bench gave 113.1 e- at 100 fF and 294.2 e- at 400 fF (schematic netlist, tt), against the plan's 60 e- to 90 e- and about 170 e-. ngspice's per-generator summary put half of the output noise power in the reference diode MB1 and a quarter in the fold sink M3, with 13% left for M1. M3 copies the gate voltage of MB1 five times, so the drain noise of MB1 reaches the fold node with 25 times its power, and only the gate capacitance on ``ibias`` filtered it. After extraction, the stretch row enc_400f reached 322.5 e- at ss_hot.

The decoupling capacitor MC, two nfet_g5v0d10v5 units of 10/20 um with the gate on ``ibias`` and the rest on ``vss``, filters that noise at the shaper's frequencies. The ENC fell to 84.6 e- at 100 fF and 218.9 e- at 400 fF (schematic, tt), and to 72.9 e- to 99.7 e- and 184.9 e- to 243.9 e- over the five corners after extraction (``signoff run signoff/csa.toml`` on the commit that adds MC). The block grew from 1776 um^2 to 2399 um^2, and every other row of the specification still passes at every corner.

M3 itself is now the largest source, with 1.7 times the noise power of M1 where the plan expected about 15%. ``iss enc`` computes that share from the fits with ``-sink``. Sizing M3 for noise is left to ``iss size`` (``iss:size_csa``), which does not yet search the sink.

Negative thermal noise of the kit
---------------------------------

The kit's BSIM4 cards for ``nfet_g5v0d10v5`` use ``tnoimod = 1``, and a fully-on device of this kind can get a negative drain thermal noise, so ``.noise`` reads low or nan. A stand-in with an ``nfet_g5v0d10v5`` switch at vgs = 3.3 V and vds = 0 in the reference of an ideal amplifier (``tests/cases/csa_fully_on_switch.spice``) shows it at L = 0.5 um. The same switch gives a positive share at L = 2 um and 4 um (ngspice at tt, 27 C, with the kit's ``ngbehavior=hsa``).

The divider's series chains hold devices deep in triode, but none of them is fully on. MD1 has its gates on ``ibias`` and L = 4 um, MD5 has its gates on the diode MD4 and L = 2 um, and MD3 is a PMOS chain. M2 is the only nfet of 0.5 um, and it is a saturated cascode. The decoupling capacitor MC sits at vds = 0 with its gate on ``ibias``, about 1 V, and L = 20 um. ngspice's per-generator summary of the noise bench (``noise`` with one point per summary) shows no negative or nan share at any of the five corners on the schematic netlist, and none in any of the 49 devices. The test ``noise_sign_per_device`` runs that summary at every corner of ``signoff/csa.limits.toml`` (with nominal passives) and fails on a negative share, and it checks that the switch stand-in is caught. The extracted netlists of ``signoff sim signoff/csa.toml noise`` (71 devices after extraction, MC included) were read the same way once, at both pad sizes and all five corners, with no negative or nan share. That reading is not kept as a test.

No remedy is needed for this design, so the bench takes ngspice's total as it stands. The bench refuses a total that is not a positive number, which is what the switch stand-in gives, so a negative total can never print a low ``enc_e``. A negative share under a positive total would still lower the figure, and only the sign test guards against that, on the schematic netlist.
