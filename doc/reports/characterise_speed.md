# Characterisation speed

Written by `scripts/characterise_speed.tcl`.

`iss characterise` runs one ngspice process for each device, corner and temperature. Its deck loads the combined model library of the PDK once and then sweeps every gate length in a `.control` loop. This benchmark times it against one ngspice process for each length, where each deck is the same deck cut to a single length. You can repeat it from the repository root with:

    tclsh scripts/characterise_speed.tcl

The run behind this report took 86 s. Its tables and decks are left in `build/speed/`.

## Setup

| Item | Value |
|---|---|
| Date | 2026-12-24 |
| Cores (`nproc`) | 8 |
| CPU | AMD EPYC |
| Load average at start (1 min) | 0.26 |
| ngspice (`ngspice -v`) | ngspice-45 |
| Devices | `nfet_g5v0d10v5`, `pfet_g5v0d10v5` |
| Lengths | 0.5, 1, 2, 4, 8 um |
| Corner and temperature | tt, 27 C |
| Width | 12 um |

Both ways run the two devices one after the other. The jobs column gives the most ngspice processes that run at a time, each held to one thread. The per-corner way is `bin/iss characterise` as you would run it. Every per-length run is read back with `iss::characterise::collect`, and a failed run stops the benchmark, so only complete sweeps are timed.

## Results

| Jobs | Wall per corner (s) | Wall per length (s) | Ratio | CPU per corner (s) | CPU per length (s) |
|---:|---:|---:|---:|---:|---:|
| 1 | 13.7 | 50.5 | 3.69 | 13.7 | 50.4 |
| 8 | 10.1 | 11.6 | 1.15 | 10.1 | 49.5 |

Each figure comes from a single run, and other work on the machine adds to it. The ratio is the per-length wall time divided by the per-corner wall time. The CPU columns hold the user and system time of every child process of the benchmark, ngspice included.

## Where the time goes

With one job the per-length way takes 36.8 s longer for its 8 extra ngspice processes, about 4.6 s each. That is the cost of starting ngspice and loading the combined model library, which the per-corner deck pays once and then shares among its 5 lengths.

With 8 jobs the per-corner way was still faster. This sweep has one corner and one temperature, so `iss characterise` has a single deck per device and the extra jobs cannot shorten it, while the 5 per-length decks of a device run side by side. The per-length way used 4.9 times the CPU time, because it pays the library load in every deck. A characterisation over several corners or temperatures gives `iss characterise` one deck for each of them to spread over the cores.
