# ENC of the CSA, predicted and simulated

This report holds the ENC that `iss enc` predicts for the CSA against the noise bench at the five corners of the specification, and the bench's figures after extraction. The design is the one of `design/csa/params.tcl` with the decoupling capacitor MC on `ibias` (two units of 10/20 um).

## Prediction against the bench

The prediction takes M1's sizes and current from `params.tcl` (20/1 um in 8 fingers, 4 uA) and the fold sink M3 (five units of 2/4 um, 5 uA), each from the fits of the corner's process and temperature. CF follows the kit's MIM form Ca (w + dw)(l + dw) at the corner's cap corner, which gives 19.84 fF at tt, 23.48 fF at the ss corners (cap high) and 16.61 fF at the ff corners (cap low). The closed-loop time constant is computed from the fit's gm and C_G of M1 with the 50 fF load of the benches, as (C_L + Cf (C_T - Cf) / C_T) C_T / (Cf gm). At tt and 100 fF the command is:

    bin/iss enc -cd 100f -tp 50n -id 4.0u -L 1.0 -W 20.0 -cf 19.84f -sink "10.0 4.0 5.0u" -tau 9.19n

The bench is `benches/noise.sch` on the schematic netlist at each corner of the specification, with its supply, temperature and res and cap corners, as `signoff sim signoff/csa.toml noise --schematic --at cd=100f,400f` runs it. The test `enc_prediction_against_bench` in `tests/test_enc.tcl` makes both and holds every point within 25%. The table is the output of that test in `make test`.

| Corner | C_D | tau (ns) | Ideal amplifier (e- rms) | With the pole (e- rms) | Bench (e- rms) | Difference |
|---|---|---|---|---|---|---|
| tt | 100 fF | 9.19 | 92.8 | 80.2 | 84.6 | -5.3% |
| tt | 400 fF | 27.56 | 270.8 | 202.5 | 218.9 | -7.5% |
| ss_cold | 100 fF | 6.81 | 76.5 | 68.2 | 73.5 | -7.2% |
| ss_cold | 400 fF | 20.36 | 220.3 | 172.2 | 188.4 | -8.6% |
| ss_hot | 100 fF | 9.56 | 111.5 | 95.9 | 98.4 | -2.6% |
| ss_hot | 400 fF | 28.46 | 320.7 | 238.7 | 249.3 | -4.3% |
| ff_cold | 100 fF | 8.45 | 72.5 | 63.3 | 69.7 | -9.2% |
| ff_cold | 400 fF | 25.60 | 214.8 | 162.5 | 184.5 | -11.9% |
| ff_hot | 100 fF | 11.89 | 106.0 | 88.9 | 93.8 | -5.2% |
| ff_hot | 400 fF | 35.88 | 313.5 | 225.2 | 244.6 | -7.9% |

Every point lies within 12% with the pole. Without it the prediction reads up to 29% high (ss_hot, 400 fF), because the loop filters the noise more than it lowers the shaped peak. With the pole the prediction reads 3% to 12% low, for two reasons that work in opposite directions:

- The prediction leaves out every bias device. In the bench at tt the reference diode MB1 still carries 14.7% of the output noise power at 100 fF and 18.9% at 400 fF, MB2 4.2% and 7.0%, and M4 2.8% and 2.3%. This is why the prediction reads low, and more so at 400 fF.
- The excess factor that `iss enc` takes from the fits is 3.18, so M3 adds 2.18 times M1's white noise power. The bench's per-generator summary gives 1.74 times (M3 45.5%, M1 26.2% of the output noise power at 100 fF).

The supply enters the bench but not the prediction, whose tables are taken at a drain-source voltage of 1.65 V.

## The 1/f term

Both thick-oxide devices have a flicker exponent below one, and `iss characterise` measures 0.880 for the pfet and 0.890 for the nfet at every noise point of every corner and temperature (`make tables`). The 1/f index at 50 ns is then 6.07 times the e^2/2 of a pure 1/f spectrum, so the 1/f term is 2.46 times larger than with the old index. For M1 alone at tt, 27 C, 100 fF and 50 ns (`bin/iss enc -cd 100f -tp 50n -id 4u -L 1 -W 20`):

| Term | Before (1/f index e^2/2) | With alpha = 0.88 |
|---|---|---|
| white (e- rms) | 48.4 | 48.4 |
| 1/f (e- rms) | 2.3 | 5.6 |

The total moves by less than 1% at 50 ns, but the 1/f term sets the optimum C_G = C_D and every long peaking time.

The 1/f term is held against a deck of one nfet_g5v0d10v5 behind a CR-RC shaper of noiseless elements (`tests/cases/flicker_nfet.spice`, the test `flicker_term_against_one_nfet`). The device is 14/1 um at 10 uA (IC 0.96) with its drain at 1.65 V, at tt and 27 C, and the shaper peaks at 5 us, where the 1/f noise is more than three times the white noise. With C_D = 100 fF and C_G from the deck's operating point, the deck gives 17.46 e- in total. Its 1/f part, the total less the white term of `iss enc` in quadrature, is 16.73 e-, and `iss enc` gives 17.21 e- (+2.9%). ngspice's per-source summary of the same deck puts 16.86 e- in the device's 1/f generator.

## M1 at its operating point

The operating point is ngspice's for M1 in the same bench at tt, as the test `enc_operating_point_of_m1` reads it. BSIM4's `cgg` leaves out the overlap capacitance, so the model's `cgso` and `cgdo` (0.194 fF/um each) times the width are added to it.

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

`make plots` draws `build/plots/pfet_g5v0d10v5_tt_27_enc_100f.png` and `..._400f.png`, ENC against width at every characterised length with M1's current and sink, and the two textbook optima marked. The plots take the amplifier as ideal. At L = 1 um the white optimum C_G = C_D/3 falls at 22.6 um for 100 fF (92.7 e- with CF included in C_D) and 91.2 um for 400 fF (255.6 e-). M1's 20 um sits near the first, so it is far from optimal at 400 fF.
