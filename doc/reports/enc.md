# ENC of the CSA, predicted and simulated

This report holds the ENC that `iss enc` predicts for the input device M1 of the CSA against the noise bench, and the bench's figures over the corners. The design is the one of `design/csa/params.tcl` with the decoupling capacitor MC on `ibias` (two units of 10/20 um).

## Prediction against the bench

The prediction takes M1's sizes and current from `params.tcl` (20/1 um in 8 fingers, 4 uA), the fold sink M3 (five units of 2/4 um, 5 uA), and CF at tt from the kit's MIM form, 2.0 fF/um^2 times (3.00 um + 0.15 um) squared, which is 19.8 fF:

    bin/iss enc -cd 100f -tp 50n -id 4.0u -L 1.0 -W 20.0 -cf 19.845f -sink "10.0 4.0 5.0u"
    bin/iss enc -cd 400f -tp 50n -id 4.0u -L 1.0 -W 20.0 -cf 19.845f -sink "10.0 4.0 5.0u"

The bench is `benches/noise.sch` on the schematic netlist at tt, with the kit's combined library and its `ngbehavior=hsa`, as the test `enc_prediction_against_bench` in `tests/test_enc.tcl` runs it. `signoff sim signoff/csa.toml noise --schematic --corner tt` gives the same figures.

| C_D | Predicted (e- rms) | Bench (e- rms) | Difference |
|---|---|---|---|
| 100 fF | 92.6 | 84.6 | +9.4% |
| 400 fF | 270.2 | 218.9 | +23.4% |

Both lie within the 25% of the plan. The prediction reads high for three reasons, and the third works the other way:

- The CR-RC indices of the thesis treat the shaper as the only filter. The CSA's own closed loop adds a pole with the time constant of its rise, about 9 ns at 100 fF (19.3 ns from 10% to 90%) and, scaled by C_T, about 26 ns at 400 fF. A numerical integration of the CR-RC response with one more real pole lowers the white series ENC by 14% at 9 ns and by 24% at 25 ns. This is why the gap grows with the pad.
- The excess factor that `iss enc` takes from the fits is 3.18, so M3 adds 2.18 times M1's white noise power. The bench's per-generator summary gives 1.74 times (M3 45.5%, M1 26.2% of the output noise power at 100 fF).
- The prediction leaves out every bias device. In the bench the reference diode MB1 still carries 14.7% of the power at 100 fF and 18.9% at 400 fF, MB2 4.2% and 7.0%, and M4 2.8% and 2.3%.

## M1 at its operating point

The operating point is ngspice's for M1 in the same bench at tt. BSIM4's `cgg` leaves out the overlap capacitance, so the model's `cgso` and `cgdo` (0.194 fF/um each) times the width are added to it.

| Quantity | Predicted | ngspice operating point | Difference |
|---|---|---|---|
| I_D | 4.00 uA (from the mirror ratios) | 4.17 uA | |
| gm | 57.5 uS | 65.0 uS | -11.6% |
| C_G | 35.8 fF | 35.2 fF (27.5 fF cgg and 7.8 fF of overlap) | +1.7% |

About 4% of the gm difference is the higher current. Most of the rest is the finger width. The fits come from single-finger devices of 12 um, while M1 has 2.5 um fingers. A diode-connected 20/1 um pfet at 4 uA gives 62.2 uS in 8 fingers and 58.6 uS in one finger, both in the kit's compatibility mode (ngspice, tt, 27 C). The lower gm of the prediction raises its white term by about 6%.

## The bench over the corners

These are the figures of `signoff run signoff/csa.toml` on the extracted netlist at commit "Add the decoupling capacitor MC on ibias, ..." with the noise bench.

| Corner | enc_100f (e- rms) | enc_400f (e- rms) |
|---|---|---|
| tt | 85.8 | 214.0 |
| ss_cold | 76.7 | 188.5 |
| ss_hot | 99.7 | 243.9 |
| ff_cold | 72.9 | 184.9 |
| ff_hot | 94.0 | 237.5 |

The limit is 300 e- rms at both pads. The hot corners are the noisiest because the thermal noise grows with temperature while gm in weak inversion falls.

## Where the noise comes from

Before MC was added, the reference diode MB1 carried half of the output noise power at tt and 100 fF. M3 copies its gate voltage five times, so MB1's drain noise reaches the fold node with 25 times its power, filtered only by the gate capacitance on `ibias`. The ENC was then 113.1 e- at 100 fF and 294.2 e- at 400 fF (schematic, tt), and enc_400f reached 322.5 e- at ss_hot after extraction. MC puts up to 1.3 pF on `ibias` and brings the figures to those above.

M3 is now the largest source, with 1.7 times the noise power of M1. The plan expected about 15%. The sink is a long device at IC of about 3, and the white-noise factor S_white gm / 4kT of the kit's nfet there is about 1.5 (fit at L = 4 um, tt, 27 C), against about 0.53 for M1's pfet at IC of about 1. `iss size` does not size M3 yet.

## The ENC against width

`make plots` draws `build/plots/pfet_g5v0d10v5_tt_27_enc_100f.png` and `..._400f.png`, ENC against width at every characterised length with M1's current and sink, and the two textbook optima marked. At L = 1 um the white optimum C_G = C_D/3 falls at 22.6 um for 100 fF (92.5 e- with CF included in C_D) and 91.2 um for 400 fF (255.4 e-). M1's 20 um sits near the first, so it is far from optimal at 400 fF.
